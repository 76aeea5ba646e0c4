# Ring of kind ptap around an empty 6 um square
primitive ring
kind ptap
box {6 6}
