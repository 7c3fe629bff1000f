* athring band bits from a logic driver's output resistance
* (decks set bandcode)
vb0 b0_src 0 {vdd*(floor(bandcode/1)-2*floor(bandcode/2))}
vb1 b1_src 0 {vdd*(floor(bandcode/2)-2*floor(bandcode/4))}
vb2 b2_src 0 {vdd*(floor(bandcode/4)-2*floor(bandcode/8))}
vb3 b3_src 0 {vdd*floor(bandcode/8)}
rb0 b0_src b0 200
rb1 b1_src b1 200
rb2 b2_src b2 200
rb3 b3_src b3 200
