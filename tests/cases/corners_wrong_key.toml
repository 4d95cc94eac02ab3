[nominal]
mos = "tt"
vcc = 1.20
iovdd = 3.3
temperature = 25
