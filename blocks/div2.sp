* Divide-by-2 flip-flop
.subckt div2 in rst out vdd vss

* toggle flop, cleared while rst is high
Xrstb rstb rst vdd vss sg13g2_inv_1
Xff out outb in outb rstb vdd vss sg13g2_dfrbp_1
.ends div2
