* an ideal resistor hidden behind an include: 1 Ohm from IN to RET
Rhidden IN RET 1
