cleaf vdd 0 1p
