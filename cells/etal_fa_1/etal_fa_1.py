cell("etal_fa_1", sites=19)
nets("A AN B P PN CI CIN SN S CON CO")

# channel tracks: nmos joins, bars, pmos joins
LOW_JOIN = 1380
BAR = 1720
HIGH_BAR = 2060
HIGH_JOIN = 2400

# poly runs in the channel, passing under full straps
B_RUN = 1950
CI_RUN = 1890
PN_CROSS = 1890

# carry output and a inverter: co | con | rail | a | an
nmos("N11", x=560, w=0.74, nets="CO CON VSS")
pmos("P11", x=560, w=1.12, nets="CO CON VDD")
nmos("N1", x=1070, w=0.42, nets="VSS A AN")
pmos("P1", x=1070, w=0.42, nets="VDD A AN")
share("N11", "N1")
share("P11", "P1")

# p = a xor b: b | an or a | p | b | an or a
nmos("N2", x=2300, w=0.42, nets="B AN P")
pmos("P2", x=2300, w=0.42, nets="B A P")
nmos("N3", x=2810, w=0.42, nets="P B AN")
pmos("P3", x=2810, w=0.42, nets="P B A")
share("N2", "N3")
share("P2", "P3")

# carry select and ci inverter: an | pn or p | con | p or pn | cin | ci | rail
nmos("N10", x=4300, w=0.42, nets="AN PN CON")
pmos("P10", x=4300, w=0.42, nets="AN P CON")
nmos("N9", x=4810, w=0.42, nets="CON P CIN")
pmos("P9", x=4810, w=0.42, nets="CON PN CIN")
nmos("N8", x=5320, w=0.42, nets="CIN CI VSS")
pmos("P8", x=5320, w=0.42, nets="CIN CI VDD")
share("N10", "N9")
share("P10", "P9")
share("N9", "N8")
share("P9", "P8")

# sum select: ci | p or pn | sn | ci | p or pn
nmos("N5", x=6340, w=0.42, nets="CI P SN")
pmos("P5", x=6340, w=0.42, nets="CI PN SN")
nmos("N6", x=6850, w=0.42, nets="SN CI P")
pmos("P6", x=6850, w=0.42, nets="SN CI PN")
share("N5", "N6")
share("P5", "P6")

# p inverter and sum output: pn | p | rail | sn | s
nmos("N4", x=7930, w=0.42, nets="PN P VSS")
pmos("P4", x=7930, w=0.42, nets="PN P VDD")
nmos("N7", x=8510, w=0.74, nets="VSS SN S")
pmos("P7", x=8510, w=1.12, nets="VDD SN S")
share("N4", "N7")
share("P4", "P7")

# rails
strap("N1", "left", "rail")
strap("P1", "left", "rail")
strap("N8", "right", "rail")
strap("P8", "right", "rail")
strap("N4", "right", "rail")
strap("P4", "right", "rail")

# gate columns
for column in (11, 1, 3, 8, 6, 4, 7):
    gate(f"N{column}", f"P{column}")

# nodes joined straight across the channel
strap("N11", "left", 2130)
strap("N1", "right", 2690)
strap("N2", "left", 2690)
strap("N2", "right", 2690)
strap("N10", "left", 2690)
strap("N10", "right", 2690)
strap("N9", "right", 2690)
strap("N5", "left", 2690)
strap("N5", "right", 2690)
strap("N7", "right", 2130)

# con under the xor on the bottom track, then in poly under the a inverter
strap("N10", "right", BOTTOM)
metal("CON", (1635, BOTTOM), (4555, BOTTOM))
contact("CON", 1635, BOTTOM)
gate("N11", UNDER)
poly("CON", (1635, BOTTOM), (1635, UNDER), (560, UNDER))

# an to the xor gate, in poly under the b strap
metal("AN", (1325, LOW_JOIN), (1485, LOW_JOIN))
contact("AN", 1485, LOW_JOIN)
gate("N2", LOW_JOIN)
poly("AN", (1485, LOW_JOIN), (2300, LOW_JOIN))

# an under the xor to its diffusions beside the carry select
gate("N2", UNDER)
poly("AN", (2300, UNDER), (3350, UNDER), (3350, LOW_JOIN))
contact("AN", 3350, LOW_JOIN)
strap("N3", "right", LOW_JOIN)
metal("AN", (3065, LOW_JOIN), (4045, LOW_JOIN))

# b to its column, in poly under the p strap
contact("B", 2045, B_RUN)
poly("B", (2045, B_RUN), (2810, B_RUN))

# a over the pmos row to both a gates, down to the xor diffusion beyond p
gate("P1", OVER)
gate("P2", OVER)
poly("A", (1070, OVER), (3265, OVER), (3265, TOP))
contact("A", 3265, TOP)
strap("P3", "right", TOP)
metal("A", (3065, TOP), (3265, TOP))

# p column: under to the nmos gates, over to the pmos one
metal("P", (2555, HIGH_BAR), (3605, HIGH_BAR))
contact("P", 3605, HIGH_BAR)
poly("P", (3605, HIGH_BAR), (3750, HIGH_BAR))
poly("P", (3750, UNDER), (3750, OVER), (4300, OVER))
gate("P10", OVER)
gate("N9", UNDER)
gate("N5", UNDER)
gate("N4", UNDER)
poly("P", (3750, UNDER), (7930, UNDER))

# pn crossover in the carry select
gate("N10", PN_CROSS)
gate("P9", PN_CROSS)
poly("PN", (4300, PN_CROSS), (4810, PN_CROSS))

# ci to the inverter gate, and under the sum node to its own column
metal("CI", (5505, BAR), (6085, BAR))
contact("CI", 5505, BAR)
poly("CI", (5320, BAR), (5505, BAR))
contact("CI", 6085, CI_RUN)
poly("CI", (6085, CI_RUN), (6850, CI_RUN))

# p from the sum select down to the poly track
strap("N6", "right", BOTTOM)
metal("P", (7105, BOTTOM), (7305, BOTTOM))
contact("P", 7305, BOTTOM)
poly("P", (7305, BOTTOM), (7305, UNDER))

# pn crossunder, over the pmos row to the sum and carry gates
strap("N4", "left", LOW_JOIN)
strap("P4", "left", HIGH_JOIN)
strap("P6", "right", HIGH_JOIN)
metal("PN", (7390, LOW_JOIN), (7675, LOW_JOIN))
metal("PN", (7105, HIGH_JOIN), (7675, HIGH_JOIN))
contact("PN", 7390, LOW_JOIN)
contact("PN", 7390, HIGH_JOIN)
gate("P5", OVER)
gate("P9", OVER)
poly("PN", (7390, LOW_JOIN), (7390, OVER), (4810, OVER))

# sn to the output gate
metal("SN", (6595, BAR), (8325, BAR))
contact("SN", 8325, BAR)
poly("SN", (8325, BAR), (8510, BAR))

# pins
plate("CO", 175, 1450, 1000, 2050)
plate("B", 1795, 1270, 2205, 2510)
plate("B", 1675, 1640, 2205, 2510)
plate("A", 2470, 3155, 3450, 3365)
plate("CI", 5415, 1300, 6215, 2400)
plate("S", 8635, 1450, 9025, 2050)
plate("S", 8330, 1980, 9030, 2400)
pin("CO", 400, BAR)
pin("B", 2045, BAR)
pin("A", 3065, TOP)
pin("CI", 5750, BAR)
pin("S", 8850, BAR)
