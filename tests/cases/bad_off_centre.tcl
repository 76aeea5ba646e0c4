# Capacitor A sits left of capacitor B, 1.055 unit pitches off the centre
primitive mim_array
unit 5
dummy 2
capacitors {ca cb}
pattern {AABB}
