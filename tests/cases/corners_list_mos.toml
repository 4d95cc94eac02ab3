[nominal]
mos = ["tt"]
vdd = 1.20
iovdd = 3.3
temperature = 25
