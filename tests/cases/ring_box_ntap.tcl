# Ring of kind ntap around an empty 6 um square
primitive ring
kind ntap
box {6 6}
