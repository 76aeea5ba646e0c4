# Start-up nfets: the inverter ns, whose output su turns on the injector nk while vbn is low
primitive mos_pair
type nfet_01v8
w 10
l 2
devices {ns nk}
nets {
    ns {d su g vbn s vss}
    nk {d vbp g su s vbn}
}
pattern ABA
dummies 0
