# A trim unit whose legs would be shorter than the kit's minimum length
primitive res_trim
bits 5
unit 12000
