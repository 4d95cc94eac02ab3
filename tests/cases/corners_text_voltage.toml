[nominal]
mos = "tt"
vdd = "1.2 V"
iovdd = 3.3
temperature = 25
