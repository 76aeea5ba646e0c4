# Ring of kind dnw around an empty 6 um square
primitive ring
kind dnw
box {6 6}
