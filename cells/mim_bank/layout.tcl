# MiM bank reference cell

# Draw the four-bit P trim bank: 2 um by 2 um units, 4 um of switch for each unit
dz::mim_bank w 2.0 l 2.0 bits 4 switch_w 2.0 switch_nf 2 dummies 1
