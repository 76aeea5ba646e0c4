# Grounded trim bank of 5 um units, its switches to vss
primitive cap_trim
form grounded
unit 5
dummy 2
