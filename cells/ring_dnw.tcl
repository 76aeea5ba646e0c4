# Deep n-well ring around the small NMOS pair and its p-tap ring
primitive ring
kind dnw
around pair_small
