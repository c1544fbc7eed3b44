cell("etal_fai_1", sites=16)
nets("A AN B P PN CI_N T S CON CO")

# channel tracks: nmos joins, bars, pmos joins
LOW_JOIN = 1380
BAR = 1720
HIGH_BAR = 2060
HIGH_JOIN = 2400

# poly runs in the channel, passing under full straps
B_RUN = 1950
P_CROSS = 1590
PN_CROSS = 1900

# carry output and a inverter: co | con | rail | a | an
nmos("N11", x=515, w=0.74, nets="CO CON VSS")
pmos("P11", x=515, w=1.12, nets="CO CON VDD")
nmos("N1", x=1025, w=0.42, nets="VSS A AN")
pmos("P1", x=1025, w=0.42, nets="VDD A AN")
share("N11", "N1")
share("P11", "P1")

# p = a xor b: b | an or a | p | b | an or a
nmos("N2", x=2115, w=0.42, nets="B AN P")
pmos("P2", x=2115, w=0.42, nets="B A P")
nmos("N3", x=2625, w=0.42, nets="P B AN")
pmos("P3", x=2625, w=0.42, nets="P B A")
share("N2", "N3")
share("P2", "P3")

# carry and sum select on one ci_n node: an | pn or p | con | p or pn | ci_n | pn or p | t | ci_n | pn or p
nmos("N10", x=3955, w=0.42, nets="AN PN CON")
pmos("P10", x=3955, w=0.42, nets="AN P CON")
nmos("N9", x=4465, w=0.42, nets="CON P CI_N")
pmos("P9", x=4465, w=0.42, nets="CON PN CI_N")
nmos("N5", x=4975, w=0.42, nets="CI_N PN T")
pmos("P5", x=4975, w=0.42, nets="CI_N P T")
nmos("N6", x=5485, w=0.42, nets="T CI_N PN")
pmos("P6", x=5485, w=0.42, nets="T CI_N P")
share("N10", "N9")
share("P10", "P9")
share("N9", "N5")
share("P9", "P5")
share("N5", "N6")
share("P5", "P6")

# p inverter and sum output: pn | p | rail | t | s
nmos("N4", x=6565, w=0.42, nets="PN P VSS")
pmos("P4", x=6565, w=0.42, nets="PN P VDD")
nmos("N7", x=7145, w=0.74, nets="VSS T S")
pmos("P7", x=7145, w=1.12, nets="VDD T S")
share("N4", "N7")
share("P4", "P7")

# rails
strap("N1", "left", "rail")
strap("P1", "left", "rail")
strap("N4", "right", "rail")
strap("P4", "right", "rail")

# gate columns
for column in (11, 1, 3, 6, 4, 7):
    gate(f"N{column}", f"P{column}")

# nodes joined straight across the channel
strap("N11", "left", 2130)
strap("N1", "right", 2690)
strap("N2", "left", 2690)
strap("N2", "right", 2690)
strap("N10", "left", 2690)
strap("N10", "right", 2690)
strap("N9", "right", 2690)
strap("N7", "right", 2130)

# con under the xor on the bottom track, then in poly under the a inverter
strap("N10", "right", BOTTOM)
metal("CON", (1570, BOTTOM), (4210, BOTTOM))
contact("CON", 1570, BOTTOM)
gate("N11", UNDER)
poly("CON", (1570, BOTTOM), (1570, UNDER), (515, UNDER))

# an to the xor gate, in poly under the b strap
metal("AN", (1280, LOW_JOIN), (1420, LOW_JOIN))
contact("AN", 1420, LOW_JOIN)
gate("N2", LOW_JOIN)
poly("AN", (1420, LOW_JOIN), (2115, LOW_JOIN))

# an under the xor to its diffusions beside the carry select
gate("N2", UNDER)
poly("AN", (2115, UNDER), (3165, UNDER), (3165, LOW_JOIN))
contact("AN", 3165, LOW_JOIN)
strap("N3", "right", LOW_JOIN)
metal("AN", (2880, LOW_JOIN), (3700, LOW_JOIN))

# b to its column, in poly under the p strap
contact("B", 1860, B_RUN)
poly("B", (1860, B_RUN), (2625, B_RUN))

# a over the pmos row to both a gates, down to the xor diffusion beyond p
gate("P1", OVER)
gate("P2", OVER)
poly("A", (1025, OVER), (3020, OVER), (3020, TOP))
contact("A", 3020, TOP)
strap("P3", "right", TOP)
metal("A", (2880, TOP), (3020, TOP))

# p over the pmos row to the select gates and the p inverter
metal("P", (2370, HIGH_BAR), (3260, HIGH_BAR))
contact("P", 3260, HIGH_BAR)
poly("P", (3260, HIGH_BAR), (3415, HIGH_BAR), (3415, OVER), (6565, OVER))
gate("P10", OVER)
gate("P5", OVER)
gate("P4", OVER)
strap("P6", "right", TOP)
metal("P", (5740, TOP), (6025, TOP))
contact("P", 6025, TOP)
poly("P", (6025, TOP), (6025, OVER))

# p crossover to the nmos carry gate
gate("P5", P_CROSS)
gate("N9", P_CROSS)
poly("P", (4465, P_CROSS), (4975, P_CROSS))

# pn under the nmos row, up through the gap to the p inverter
gate("N10", UNDER)
gate("N5", UNDER)
poly("PN", (3955, UNDER), (6025, UNDER), (6025, HIGH_JOIN), (6170, HIGH_JOIN))
strap("N6", "right", BOTTOM)
strap("N4", "left", BOTTOM)
metal("PN", (5740, BOTTOM), (6310, BOTTOM))
contact("PN", 6025, BOTTOM)
strap("P4", "left", HIGH_JOIN)
metal("PN", (6170, HIGH_JOIN), (6310, HIGH_JOIN))
contact("PN", 6170, HIGH_JOIN)

# pn crossover to the pmos carry gate
gate("N10", PN_CROSS)
gate("P9", PN_CROSS)
poly("PN", (3955, PN_CROSS), (4465, PN_CROSS))

# ci_n from its node between the arms of t to its gate column
contact("CI_N", 5370, BAR)

# t in two arms around ci_n to the output gate
strap("N5", "right", LOW_JOIN)
strap("P5", "right", HIGH_JOIN)
metal("T", (5230, LOW_JOIN), (6960, LOW_JOIN), (6960, HIGH_BAR), (5770, HIGH_BAR), (5770, HIGH_JOIN), (5230, HIGH_JOIN))
contact("T", 6960, BAR)
poly("T", (6960, BAR), (7145, BAR))

# pins
plate("CO", 130, 1450, 950, 2050)
plate("B", 1730, 1270, 2020, 2510)
plate("B", 1590, 1640, 2060, 2510)
plate("A", 2285, 3155, 3265, 3365)
plate("CI_N", 4520, 1640, 5510, 2140)
plate("S", 7130, 2320, 7590, 2700)
pin("CO", 355, BAR)
pin("B", 1860, BAR)
pin("A", 2880, TOP)
pin("CI_N", 4720, BAR)
pin("S", 7400, BAR)
