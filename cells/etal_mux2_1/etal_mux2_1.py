cell("etal_mux2_1", sites=9)
nets("A0 A1 S X SN M XN")

SN_POLY = 1700
XN_BAR = 1720
S_PAD = 2250

# select inverter: sn | s | rail
nmos("N1", x=560, w=0.42, nets="SN S VSS")
pmos("P1", x=560, w=0.42, nets="SN S VDD")

# transmission gates, output node shared: a0 | sn or s | m | s or sn | a1
nmos("N2", x=1650, w=0.42, nets="A0 SN M")
nmos("N3", x=2160, w=0.42, nets="M S A1")
pmos("P2", x=1650, w=0.42, nets="A0 S M")
pmos("P3", x=2160, w=0.42, nets="M SN A1")
share("N2", "N3")
share("P2", "P3")

# restoring buffer: xn | m | rail | xn | x, the rail node contacted by the narrow stage
nmos("N4", x=3180, w=0.42, nets="XN M VSS")
nmos("N5", x=3760, w=0.74, nets="VSS XN X")
pmos("P4", x=3180, w=0.42, nets="XN M VDD")
pmos("P5", x=3760, w=1.12, nets="VDD XN X")
share("N4", "N5")
share("P4", "P5")

# rails
strap("N1", "right", "rail")
strap("P1", "right", "rail")
strap("N4", "right", "rail")
strap("P4", "right", "rail")

# columns through the channel, each diffusion net joined straight across it
gate("N1", "P1")
gate("N4", "P4")
gate("N5", "P5")
strap("N1", "left", 2700)
strap("N2", "left", 2700)
strap("N2", "right", 2700)
strap("N3", "right", 2700)
strap("N4", "left", 2700)
strap("N5", "right", 2200)

# s: under the nmos row to the a1 gate, over the pmos row to the a0 gate
gate("N1", UNDER)
gate("N3", UNDER)
poly("S", (560, UNDER), (2160, UNDER))
gate("P1", OVER)
gate("P2", OVER)
poly("S", (560, OVER), (1650, OVER))
contact("S", 745, S_PAD)
poly("S", (560, S_PAD), (745, S_PAD))
plate("S", 615, 2145, 1085, 2355)

# sn: from its diffusions across the select column, then in poly under a0 and m to both sn gates
metal("SN", (305, SN_POLY), (955, SN_POLY))
contact("SN", 955, SN_POLY)
gate("N2", SN_POLY)
gate("P3", SN_POLY)
poly("SN", (955, SN_POLY), (2160, SN_POLY))

# m over the pmos row to the buffer
strap("P2", "right", TOP)
metal("M", (1905, TOP), (2995, TOP))
contact("M", 2995, TOP)
poly("M", (2995, TOP), (3180, TOP))
gate("P4", TOP)

# xn across the rail node to the output gate
metal("XN", (2925, XN_BAR), (3575, XN_BAR))
contact("XN", 3575, XN_BAR)
poly("XN", (3575, XN_BAR), (3760, XN_BAR))

# pins
plate("A0", 1265, 1270, 1595, 2270)
plate("A1", 2215, 1270, 2615, 2270)
plate("X", 3235, 1980, 4145, 2190)
pin("S", 850, S_PAD)
pin("A0", 1430, 1770)
pin("A1", 2415, 1770)
pin("X", 3700, 2085)
