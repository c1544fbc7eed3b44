cell("etal_fam_1", sites=20)
nets("A B CI CO S CON X Y Z SN W1 W2 XP YP ZP W1P W2P")

# channel tracks: nmos joins, a, b, pmos joins
LOW_JOIN = 1380
A_BAR = 1720
B_BAR = 2060
HIGH_JOIN = 2400

# where the join tracks leave room, pins widen to the straps' spacing so that a via fits
BELOW = 1270
ABOVE = 2510

# carry output and carry series stack: co | con | vss | a | y | b | con
nmos("N13", x=560, w=0.74, nets="CO CON VSS")
pmos("P13", x=560, w=1.12, nets="CO CON VDD")
nmos("N5", x=1070, w=0.42, nets="VSS A Y")
pmos("P5", x=1070, w=0.42, nets="VDD A YP")
nmos("N4", x=1580, w=0.42, nets="Y B CON")
pmos("P4", x=1580, w=0.42, nets="YP B CON")
share("N13", "N5")
share("P13", "P5")
share("N5", "N4", contact=False)
share("P5", "P4", contact=False)

# con crosses the channel as its own poly column at x = 2120, between two con diffusions

# carry parallel stack: con | ci | x | a | vss | b | x
nmos("N3", x=2660, w=0.42, nets="CON CI X")
pmos("P3", x=2660, w=0.42, nets="CON CI XP")
nmos("N1", x=3170, w=0.42, nets="X A VSS")
pmos("P1", x=3170, w=0.42, nets="XP A VDD")
nmos("N2", x=3680, w=0.42, nets="VSS B X")
pmos("P2", x=3680, w=0.42, nets="VDD B XP")
share("N3", "N1")
share("P3", "P1")
share("N1", "N2")
share("P1", "P2")

# sum parallel stack: vss | a | z | b | vss | ci | z | con | sn
nmos("N6", x=4700, w=0.42, nets="VSS A Z")
pmos("P6", x=4700, w=0.42, nets="VDD A ZP")
nmos("N7", x=5210, w=0.42, nets="Z B VSS")
pmos("P7", x=5210, w=0.42, nets="ZP B VDD")
nmos("N8", x=5720, w=0.42, nets="VSS CI Z")
pmos("P8", x=5720, w=0.42, nets="VDD CI ZP")
nmos("N9", x=6230, w=0.42, nets="Z CON SN")
pmos("P9", x=6230, w=0.42, nets="ZP CON SN")
share("N6", "N7")
share("P6", "P7")
share("N7", "N8")
share("P7", "P8")
share("N8", "N9")
share("P8", "P9")

# sn crosses the channel as its own poly column at x = 6770

# sum series stack and sum output: sn | a | w1 | b | w2 | ci | vss | sn | s
nmos("N10", x=7310, w=0.42, nets="SN A W1")
pmos("P10", x=7310, w=0.42, nets="SN A W1P")
nmos("N11", x=7820, w=0.42, nets="W1 B W2")
pmos("P11", x=7820, w=0.42, nets="W1P B W2P")
nmos("N12", x=8330, w=0.42, nets="W2 CI VSS")
pmos("P12", x=8330, w=0.42, nets="W2P CI VDD")
nmos("N14", x=8840, w=0.74, nets="VSS SN S")
pmos("P14", x=8840, w=1.12, nets="VDD SN S")
share("N10", "N11", contact=False)
share("P10", "P11", contact=False)
share("N11", "N12", contact=False)
share("P11", "P12", contact=False)
share("N12", "N14")
share("P12", "P14")

# rails
strap("N5", "left", "rail")
strap("P5", "left", "rail")
strap("N1", "right", "rail")
strap("P1", "right", "rail")
strap("N6", "left", "rail")
strap("P6", "left", "rail")
strap("N7", "right", "rail")
strap("P7", "right", "rail")
strap("N12", "right", "rail")
strap("P12", "right", "rail")

# gate columns
for column in (13, 5, 4, 3, 1, 2, 6, 7, 8, 9, 10, 11, 12, 14):
    gate(f"N{column}", f"P{column}")

# con: both diffusions to the crossunder, which runs under the nmos row to both con gates
strap("N4", "right", LOW_JOIN)
strap("N3", "left", LOW_JOIN)
metal("CON", (1835, LOW_JOIN), (2405, LOW_JOIN))
strap("P4", "right", HIGH_JOIN)
strap("P3", "left", HIGH_JOIN)
metal("CON", (1835, HIGH_JOIN), (2405, HIGH_JOIN))
poly("CON", (2120, UNDER), (2120, HIGH_JOIN))
contact("CON", 2120, LOW_JOIN)
contact("CON", 2120, HIGH_JOIN)
gate("N13", UNDER)
gate("N9", UNDER)
poly("CON", (560, UNDER), (6230, UNDER))

# x and z over the rail contact between them
strap("N3", "right", LOW_JOIN)
strap("N2", "right", LOW_JOIN)
metal("X", (2915, LOW_JOIN), (3935, LOW_JOIN))
strap("P3", "right", HIGH_JOIN)
strap("P2", "right", HIGH_JOIN)
metal("XP", (2915, HIGH_JOIN), (3935, HIGH_JOIN))
strap("N6", "right", LOW_JOIN)
strap("N8", "right", LOW_JOIN)
metal("Z", (4955, LOW_JOIN), (5975, LOW_JOIN))
strap("P6", "right", HIGH_JOIN)
strap("P8", "right", HIGH_JOIN)
metal("ZP", (4955, HIGH_JOIN), (5975, HIGH_JOIN))

# sn: both diffusions to its crossunder, which runs under the nmos row to the sum output
strap("N9", "right", LOW_JOIN)
strap("N10", "left", LOW_JOIN)
metal("SN", (6485, LOW_JOIN), (7055, LOW_JOIN))
strap("P9", "right", HIGH_JOIN)
strap("P10", "left", HIGH_JOIN)
metal("SN", (6485, HIGH_JOIN), (7055, HIGH_JOIN))
poly("SN", (6770, UNDER), (6770, HIGH_JOIN))
contact("SN", 6770, LOW_JOIN)
contact("SN", 6770, HIGH_JOIN)
gate("N14", UNDER)
poly("SN", (6770, UNDER), (8840, UNDER))

# ci over the pmos row
gate("P3", OVER)
gate("P8", OVER)
gate("P12", OVER)
poly("CI", (2660, OVER), (8330, OVER))

# input bars
for x in (1070, 3170, 4700, 7310):
    contact("A", x, A_BAR)
metal("A", (1070, A_BAR), (7310, A_BAR))
for x in (1580, 3680, 5210, 7820):
    contact("B", x, B_BAR)
metal("B", (1580, B_BAR), (7820, B_BAR))
contact("CI", 8330, A_BAR)
metal("CI", (7700, A_BAR), (8330, A_BAR))
plate("A", 940, BELOW, 1525, 1800)
plate("A", 4245, BELOW, 4645, 1800)
plate("B", 1125, 1980, 1525, ABOVE)
plate("B", 4245, 1980, 4645, ABOVE)
plate("CI", 7620, BELOW, 8460, 1800)

# outputs, each a column through the channel with a bar on the a track
strap("N13", "left", 2200)
metal("CO", (255, A_BAR), (680, A_BAR))
plate("CO", 175, BELOW, 760, 1800)
strap("N14", "right", 2200)
metal("S", (8720, A_BAR), (9145, A_BAR))
plate("S", 8640, BELOW, 9225, 1800)

pin("A", 4000, A_BAR)
pin("B", 4000, B_BAR)
pin("CI", 8000, A_BAR)
pin("CO", 400, A_BAR)
pin("S", 9000, A_BAR)
