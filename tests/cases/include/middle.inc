VMIDDLE middle 0 1
.include "leaf.inc"
