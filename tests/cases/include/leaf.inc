VLEAF leaf 0 1
