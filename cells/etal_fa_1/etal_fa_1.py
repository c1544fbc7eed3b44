cell("etal_fa_1", sites=16)
nets("A AN B P PN CI S CO")

# channel tracks
LOW_JOIN = 1380
BAR = 1720
HIGH_BAR = 2060
HIGH_JOIN = 2400

# poly runs in the channel
B_RUN = 1950
P_CROSS = 1590
PN_CROSS = 1900

# contact heights at the rows
GATE_END = 480
PMOS_JOIN = 2830

# a inverter: rail | a | an
nmos("N1", x=515, w=0.42, nets="VSS A AN")
pmos("P1", x=515, w=0.42, nets="VDD A AN")

# pn = a xnor b: a or an | b | pn | a or an | b
nmos("N5", x=1765, w=0.42, nets="A B PN")
pmos("P5", x=1765, w=0.42, nets="AN B PN")
nmos("N4", x=2275, w=0.42, nets="PN A B")
pmos("P4", x=2275, w=0.42, nets="PN AN B")
share("N5", "N4")
share("P5", "P4")

# p = a xor b: b | an or a | p | b | an or a
nmos("N2", x=3575, w=0.42, nets="B AN P")
pmos("P2", x=3575, w=0.42, nets="B A P")
nmos("N3", x=4085, w=0.42, nets="P B AN")
pmos("P3", x=4085, w=0.42, nets="P B A")
share("N2", "N3")
share("P2", "P3")

# carry and sum select on one ci node: a | pn or p | co | p or pn | ci | pn or p | s | ci | pn or p
nmos("N9", x=5415, w=0.42, nets="A PN CO")
pmos("P9", x=5415, w=0.42, nets="A P CO")
nmos("N8", x=5925, w=0.42, nets="CO P CI")
pmos("P8", x=5925, w=0.42, nets="CO PN CI")
nmos("N6", x=6435, w=0.42, nets="CI PN S")
pmos("P6", x=6435, w=0.42, nets="CI P S")
nmos("N7", x=6945, w=0.42, nets="S CI PN")
pmos("P7", x=6945, w=0.42, nets="S CI P")
share("N9", "N8")
share("P9", "P8")
share("N8", "N6")
share("P8", "P6")
share("N6", "N7")
share("P6", "P7")

# rails
strap("N1", "left", "rail")
strap("P1", "left", "rail")

# gate columns
for column in (1, 5, 3, 7):
    gate(f"N{column}", f"P{column}")

# nodes joined across the channel
strap("N1", "right", 2690)
strap("N5", "right", 2690)
strap("N2", "right", 2690)
strap("N9", "left", 2690)
strap("N9", "right", 2690)
strap("N8", "right", 2690)

# a under the nmos row
gate("N1", UNDER)
gate("N4", UNDER)
poly("A", (515, UNDER), (2275, UNDER))
contact("A", 1140, GATE_END)
strap("N5", "left", GATE_END)
metal("A", (1140, GATE_END), (1510, GATE_END))

# a over the pmos row
# the contact sits right of the inverter gate to clear the vdd strap, and the gate runs to the top of
# its pad so that the poly leaves no notch
contact("A", 700, TOP)
gate("P1", 3410)
strap("P3", "right", TOP)
strap("P9", "left", TOP)
metal("A", (700, TOP), (5160, TOP))
contact("A", 4480, TOP)
gate("P2", OVER)
poly("A", (4480, TOP), (4480, OVER), (3575, OVER))

# an over the xnor, under the xor
metal("AN", (770, PMOS_JOIN), (1510, PMOS_JOIN))
contact("AN", 1140, PMOS_JOIN)
gate("P4", OVER)
gate("N2", UNDER)
poly("AN", (1140, PMOS_JOIN), (1140, OVER), (2925, OVER), (2925, UNDER), (4625, UNDER), (4625, LOW_JOIN))
contact("AN", 4625, LOW_JOIN)
strap("N3", "right", LOW_JOIN)
metal("AN", (4340, LOW_JOIN), (4625, LOW_JOIN))

# b plate over both strips, a contact each side of the an poly
plate("B", 2400, 820, 3450, 2960)
contact("B", 2530, B_RUN)
poly("B", (2530, B_RUN), (1765, B_RUN))
contact("B", 3320, B_RUN)
poly("B", (3320, B_RUN), (4085, B_RUN))

# pn under the nmos row
strap("N5", "right", BOTTOM)
strap("N7", "right", BOTTOM)
metal("PN", (2020, BOTTOM), (7200, BOTTOM))
contact("PN", 5415, GATE_END)
gate("N9", UNDER)
gate("N6", UNDER)
poly("PN", (5415, UNDER), (6435, UNDER))

# pn crossover to the pmos carry gate
gate("N9", PN_CROSS)
gate("P8", PN_CROSS)
poly("PN", (5415, PN_CROSS), (5925, PN_CROSS))

# p over the pmos row
metal("P", (3830, HIGH_BAR), (4720, HIGH_BAR))
contact("P", 4720, HIGH_BAR)
poly("P", (4720, HIGH_BAR), (4875, HIGH_BAR), (4875, OVER), (7340, OVER))
gate("P9", OVER)
gate("P6", OVER)
strap("P7", "right", TOP)
metal("P", (7200, TOP), (7340, TOP))
contact("P", 7340, TOP)

# p crossover to the nmos carry gate
gate("P6", P_CROSS)
gate("N8", P_CROSS)
poly("P", (5925, P_CROSS), (6435, P_CROSS))

# ci contact between the s arms
contact("CI", 6830, BAR)

# s in two arms around ci
strap("N6", "right", LOW_JOIN)
strap("P6", "right", HIGH_JOIN)
metal("S", (6690, LOW_JOIN), (7230, LOW_JOIN), (7230, HIGH_JOIN), (6690, HIGH_JOIN))

# pins
plate("A", 1480, 3155, 2460, 3365)
plate("CO", 5470, 1450, 5870, 2350)
plate("CI", 6050, 1640, 6970, 2140)
plate("S", 7150, 1500, 7570, 2300)
pin("A", 1970, TOP)
pin("B", 2925, BAR)
pin("CO", 5670, BAR)
pin("CI", 6180, BAR)
pin("S", 7335, BAR)
