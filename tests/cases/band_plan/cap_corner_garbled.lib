.LIB cap_wcs
.param cap_carea = 1.1*1.5E-15x
.param cap_cpara  = 1.1
.include capacitors_mod.lib
.ENDL cap_wcs
