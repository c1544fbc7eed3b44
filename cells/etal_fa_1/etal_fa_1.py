cell("etal_fa_1", sites=25)
nets("A AN B P PN CI CIN SN S CON CO")

# carry output
nmos("N11", x=560, w=0.74, nets="CO CON VSS")
pmos("P11", x=560, w=1.12, nets="CO CON VDD")

# p = a xor b
nmos("N3", x=1600, w=0.50, nets="P B AN")
pmos("P3", x=1600, w=0.75, nets="P B A")
nmos("N2", x=2760, w=0.50, nets="B AN P")
pmos("P2", x=2760, w=0.75, nets="B A P")

# a inverter and near carry gate
nmos("N1", x=3910, w=0.50, nets="VSS A AN")
pmos("P1", x=3910, w=0.75, nets="VDD A AN")
nmos("N10", x=4420, w=0.50, nets="AN PN CON")
pmos("P10", x=4420, w=0.75, nets="AN P CON")
share("N1", "N10")
share("P1", "P10")

# p inverter and far carry gate
nmos("N4", x=5580, w=0.50, nets="VSS P PN")
pmos("P4", x=5580, w=0.75, nets="VDD P PN")
nmos("N9", x=6680, w=0.50, nets="CON P CIN")
pmos("P9", x=6680, w=0.75, nets="CON PN CIN")

# sn = p xnor ci
nmos("N5", x=7840, w=0.50, nets="SN P CI")
pmos("P5", x=7840, w=0.75, nets="SN PN CI")
nmos("N6", x=9000, w=0.50, nets="P CI SN")
pmos("P6", x=9000, w=0.75, nets="PN CI SN")

# ci inverter
nmos("N8", x=10180, w=0.50, nets="VSS CI CIN")
pmos("P8", x=10180, w=0.75, nets="VDD CI CIN")

# sum output
nmos("N7", x=11340, w=0.74, nets="VSS SN S")
pmos("P7", x=11340, w=1.12, nets="VDD SN S")

# rails
strap("N11", "right", "rail")
strap("P11", "right", "rail")
strap("N1", "left", "rail")
strap("P1", "left", "rail")
strap("N4", "left", "rail")
strap("P4", "left", "rail")
strap("N8", "left", "rail")
strap("P8", "left", "rail")
strap("N7", "left", "rail")
strap("P7", "left", "rail")

# walls
strap("N11", "left", 2130)
strap("N3", "left", 2360)
strap("N2", "left", 2360)
strap("N2", "right", 2360)
strap("N1", "right", 2360)
strap("N10", "right", 2360)
strap("N4", "right", 2360)
strap("N9", "left", 2360)
strap("N9", "right", 2360)
strap("N5", "left", 2360)
strap("N5", "right", 2360)
strap("N6", "right", 2360)
strap("N8", "right", 2360)
strap("N7", "right", 2130)

# gate columns
gate("N11", "P11")
gate("N3", "P3")
gate("N1", "P1")
gate("N4", "P4")
gate("N6", "P6")
gate("N8", "P8")
gate("N7", "P7")

# con under the nmos row
strap("N10", "right", BOTTOM)
contact("CON", 4875, BOTTOM)
strap("N9", "left", BOTTOM)
contact("CON", 6225, BOTTOM)
gate("N11", UNDER)
poly("CON", (560, UNDER), (6225, UNDER))
poly("CON", (4875, BOTTOM), (4875, UNDER))
poly("CON", (6225, BOTTOM), (6225, UNDER))
pin("CO", 305, MID)

# an and a through the xor
contact("AN", 3515, LOW_PAD)
metal("AN", (3515, LOW_PAD), (4165, LOW_PAD))
poly("AN", (3515, LOW), (2055, LOW))
strap("N3", "right", LOW_PAD)
contact("AN", 2055, LOW_PAD)
poly("A", (3910, HIGH), (2055, HIGH))
strap("P3", "right", HIGH_PAD)
contact("A", 2055, HIGH_PAD)
pin("A", 2055, HIGH_PAD)

# b above the pmos row
strap("P2", "left", TOP)
metal("B", (2505, TOP), (1600, TOP))
gate("P3", TOP)
contact("B", 1600, TOP)
pin("B", 2505, MID)

# p below, then out above
strap("N3", "left", BOTTOM)
strap("N2", "right", BOTTOM)
metal("P", (1345, BOTTOM), (3015, BOTTOM))
strap("P2", "right", TOP)
contact("P", 3185, TOP)
poly("P", (3185, TOP), (3185, OVER), (5580, OVER))
gate("P4", OVER)

# near carry gate
contact("PN", 5185, LOW_PAD)
metal("PN", (5185, LOW_PAD), (5835, LOW_PAD))
poly("PN", (5185, LOW), (4420, LOW))
poly("P", (5580, HIGH), (4420, HIGH))

# far carry gate and sum pair
poly("P", (5580, LOW), (8545, LOW))
contact("PN", 5975, HIGH_PAD)
poly("PN", (5975, HIGH), (8545, HIGH))
strap("N6", "left", LOW_PAD)
contact("P", 8545, LOW_PAD)
strap("P6", "left", HIGH_PAD)
contact("PN", 8545, HIGH_PAD)

# cin back to the carry
strap("P9", "right", TOP)
contact("CIN", 7135, TOP)
strap("P8", "right", TOP)
contact("CIN", 10635, TOP)
poly("CIN", (7135, TOP), (7135, OVER), (10635, OVER), (10635, TOP))

# sn across the sum pair
strap("P5", "left", TOP)
strap("P6", "right", TOP)
metal("SN", (7585, TOP), (9255, TOP))

# ci to both gate columns
strap("N5", "right", BOTTOM)
metal("CI", (8095, BOTTOM), (8810, BOTTOM))
gate("N6", BOTTOM)
poly("CI", (9000, BOTTOM), (8810, BOTTOM))
contact("CI", 8810, BOTTOM)
poly("CI", (9000, MID), (10180, MID))
pin("CI", 8095, MID)

# sn to the output
strap("N6", "right", BOTTOM)
contact("SN", 9480, BOTTOM)
gate("N7", UNDER)
poly("SN", (9480, BOTTOM), (9480, UNDER), (11340, UNDER))
pin("S", 11595, MID)
