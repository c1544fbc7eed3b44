cell("etal_fa_1", sites=14)
nets("A AN B CI P PN S CO")

# channel tracks
LOW = 1380
MIDDLE = 1720
HIGH = 2060
UPPER = 2400

# poly jogs feeding the middle select column
P_JOG = 1600
PN_JOG = 1950

# columns outside the devices
S_COLUMN = 155
P_COLUMN = 2765
PN_COLUMN = 3075

# sum and carry select: pn or p | ci | s | pn or p | ci | p or pn | co | pn or p | a
nmos("N7", x=695, w=0.42, nets="PN CI S")
nmos("N6", x=1205, w=0.42, nets="S PN CI")
nmos("N8", x=1715, w=0.42, nets="CI P CO")
nmos("N9", x=2225, w=0.42, nets="CO PN A")
pmos("P7", x=695, w=0.42, nets="P CI S")
pmos("P6", x=1205, w=0.42, nets="S P CI")
pmos("P8", x=1715, w=0.42, nets="CI PN CO")
pmos("P9", x=2225, w=0.42, nets="CO P A")
for left, right in (("N7", "N6"), ("N6", "N8"), ("N8", "N9"), ("P7", "P6"), ("P6", "P8"), ("P8", "P9")):
    share(left, right)

# xnor and xor sharing b: a | b | pn or p | a | b | an | p or pn | b | an
nmos("N5", x=3615, w=0.42, nets="A B PN")
nmos("N4", x=4125, w=0.42, nets="PN A B")
nmos("N2", x=4635, w=0.42, nets="B AN P")
nmos("N3", x=5145, w=0.42, nets="P B AN")
pmos("P3", x=3615, w=0.42, nets="A B P")
pmos("P2", x=4125, w=0.42, nets="P A B")
pmos("P4", x=4635, w=0.42, nets="B AN PN")
pmos("P5", x=5145, w=0.42, nets="PN B AN")
for left, right in (("N5", "N4"), ("N4", "N2"), ("N2", "N3"), ("P3", "P2"), ("P2", "P4"), ("P4", "P5")):
    share(left, right)

# a inverter: an | a | rail
nmos("N1", x=6165, w=0.42, nets="AN A VSS")
pmos("P1", x=6165, w=0.42, nets="AN A VDD")
strap("N1", "right", "rail")
strap("P1", "right", "rail")

# gate columns
for lower, upper in (("N7", "P7"), ("N5", "P3"), ("N4", "P2"), ("N2", "P4"), ("N3", "P5"), ("N1", "P1")):
    gate(lower, upper)

# pn gates on the under track, p gates on the over track
gate("N6", UNDER)
gate("N9", UNDER)
poly("PN", (1205, UNDER), (PN_COLUMN, UNDER))
gate("P6", OVER)
gate("P9", OVER)
poly("P", (1205, OVER), (P_COLUMN, OVER))

# middle select column fed from its neighbours
gate("N8", P_JOG)
gate("P9", P_JOG)
poly("P", (1715, P_JOG), (2225, P_JOG))
gate("N6", PN_JOG)
gate("P8", PN_JOG)
poly("PN", (1205, PN_JOG), (1715, PN_JOG))

# pn and p from the strip end to the first select column. Both contacts sit 15 nm left of the column,
# which leaves the ci node beside them exactly the metal space.
strap("N7", "left", LOW)
metal("PN", (440, LOW), (1190, LOW))
contact("PN", 1190, LOW)
strap("P7", "left", UPPER)
metal("P", (440, UPPER), (1190, UPPER))
contact("P", 1190, UPPER)

# s leaves both rows outwards and is joined in poly at the cell edge, so that ci can cross its column
strap("N7", "right", BOTTOM)
metal("S", (240, BOTTOM), (950, BOTTOM))
contact("S", 240, BOTTOM)
strap("P7", "right", TOP)
metal("S", (240, TOP), (950, TOP))
contact("S", 240, TOP)
poly("S", (S_COLUMN, BOTTOM), (S_COLUMN, TOP))

# ci from its gate across the s column to its nodes
contact("CI", 695, MIDDLE)
plate("CI", 565, 1640, 1660, 2140)
metal("CI", (1580, 950), (1580, 2830))

# co
metal("CO", (1935, 950), (1935, 2830))
strap("P9", "left", TOP)

# a: both strip ends in one block, its pmos node kept clear of the p contact on the way up
plate("A", 2350, 810, 3490, 1460)
metal("A", (2285, 1380), (2285, HIGH), (2480, HIGH), (2480, 2830))
strap("P3", "left", UPPER)
metal("A", (2480, UPPER), (3360, UPPER))
metal("A", (3360, LOW), (4125, LOW))
contact("A", 4125, LOW)
gate("P2", OVER)
gate("P1", OVER)
poly("A", (4125, OVER), (6165, OVER))

# p crosses the channel between its xor nodes and rises in poly beside the sum strip
strap("P3", "right", MIDDLE)
strap("N2", "right", MIDDLE)
metal("P", (2680, MIDDLE), (4890, MIDDLE))
contact("P", 2680, MIDDLE)
poly("P", (P_COLUMN, MIDDLE), (P_COLUMN, OVER))

# pn leaves both rows outwards and meets a poly column that also reaches the under track
strap("N5", "right", BOTTOM)
metal("PN", (3160, BOTTOM), (3870, BOTTOM))
contact("PN", 3160, BOTTOM)
strap("P4", "right", TOP)
metal("PN", (3160, TOP), (4890, TOP))
contact("PN", 3160, TOP)
poly("PN", (PN_COLUMN, UNDER), (PN_COLUMN, TOP))

# b: nmos node under the row and pmos node on the upper track, both to the right b column
strap("N4", "right", BOTTOM)
metal("B", (4380, BOTTOM), (5145, BOTTOM))
contact("B", 5145, BOTTOM)
strap("P2", "right", UPPER)
metal("B", (4380, UPPER), (5145, UPPER))
contact("B", 5145, UPPER)
gate("N5", UNDER)
gate("N3", UNDER)
poly("B", (3615, UNDER), (5145, UNDER))

# an: one block over its nodes in both strips, then to its column
plate("AN", 5455, 810, 6040, 2970)
contact("AN", 4635, HIGH)
metal("AN", (4635, HIGH), (5600, HIGH))

# pins. The bars along the rails are shorter than 1 um, so they may come within 0.18 um of them.
plate("S", 110, 3150, 1060, 3380)
plate("CO", 1260, 3150, 2230, 3380)
plate("B", 4250, 400, 5240, 630)
pin("S", 585, 3265)
pin("CI", 1100, 1890)
pin("CO", 1745, 3265)
pin("A", 2900, 1100)
pin("B", 4745, 515)
