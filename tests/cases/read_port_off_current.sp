Off current of a lone read access device, the second run of read_leakage
* One nfet of the read width with its drain at the supply and its gate,
* source and bulk at 0: the read access device of the read bench with RWL
* low, when the read driver holds RN at VSS.
.param vdd=1.8
VD d 0 {vdd}
XRA d 0 0 0 sky130_fd_pr__nfet_01v8 w=0.595 l=0.15
.control
op
let off_current = -1e9*i(vd)
echo "off_current = $&off_current"
.endc
.end
