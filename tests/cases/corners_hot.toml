# slow MOS corner at the burn-in supplies, 25 C past the models' range

[hot]
mos = "ss"
vdd = 1.08
iovdd = 3.0
temperature = 150
