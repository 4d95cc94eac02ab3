[nominal]
mos = "tt"
vdd = 1.20
temperature = 25
