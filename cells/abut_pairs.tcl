# The input pair and the mirror load edge to edge
primitive abut
cells {pair_ota_in mirror_load}
