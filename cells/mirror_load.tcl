# PMOS mirror load, 1:1, interdigitated ABBA in an n-tap ring
primitive mos_pair
type pfet_01v8
w 4
l 2
devices {ref out}
nets {
    ref {d gate g gate s source}
    out {d out g gate s source}
}
pattern ABBA
