[[miss]]
source = "extraction"
parameter = "VTXNS15"
corner = "tt"
table = 0.645
model = 0.702
reason = "The extrapolated threshold of the 7/0.15 device is 57 mV above the table. A constant-current threshold at 100 nA x W/L gives 0.635 V here, but that method misses other rows by up to 85 mV."

[[miss]]
source = "extraction"
parameter = "VTXNS15"
corner = "ff"
table = 0.615
model = 0.696
reason = "The extrapolated threshold of the 7/0.15 device is 81 mV above the table. A constant-current threshold at 100 nA x W/L gives 0.617 V here, but that method misses other rows by up to 85 mV."

[[miss]]
source = "extraction"
parameter = "IDSPS15S"
corner = "ss"
table = 0.952
model = 1.165
reason = "The model spreads this current by -13 % (ss) and +12 % (ff) around tt, where the table spreads it by -29 % and +29 %."

[[miss]]
source = "extraction"
parameter = "IDSNS50H"
corner = "tt"
table = 12.1
model = 4.327
reason = "The model gives 0.35 to 0.37 of the table at every corner. The table implies 1.73 mA/um at 5 V, three and a half times the 0.50 mA/um of the thin-oxide device at 1.8 V, and the model 0.62 mA/um."

[[miss]]
source = "extraction"
parameter = "IDSNS50H"
corner = "ff"
table = 13.0
model = 4.497
reason = "The model gives 0.35 to 0.37 of the table at every corner. The table implies 1.86 mA/um at 5 V and the model 0.64 mA/um."

[[miss]]
source = "extraction"
parameter = "IDSNS50H"
corner = "ss"
table = 11.2
model = 4.164
reason = "The model gives 0.35 to 0.37 of the table at every corner. The table implies 1.60 mA/um at 5 V and the model 0.59 mA/um."

[[miss]]
source = "extraction"
parameter = "IDSPS50H"
corner = "tt"
table = 7.02
model = 2.383
reason = "The model gives 0.33 to 0.36 of the table at every corner. The table implies 1.00 mA/um at 5 V, five times the 0.19 mA/um of the thin-oxide device at 1.8 V, and the model 0.34 mA/um."

[[miss]]
source = "extraction"
parameter = "IDSPS50H"
corner = "ff"
table = 7.75
model = 2.529
reason = "The model gives 0.33 to 0.36 of the table at every corner. The table implies 1.11 mA/um at 5 V and the model 0.36 mA/um."

[[miss]]
source = "extraction"
parameter = "IDSPS50H"
corner = "ss"
table = 6.30
model = 2.248
reason = "The model gives 0.33 to 0.36 of the table at every corner. The table implies 0.90 mA/um at 5 V and the model 0.32 mA/um."
