* swale power amplifier
.include swale_bias.spice
.include swale_driver.spice
.include swale_quad.spice
.include swale_load.spice

.subckt swale_pa inp inn out env vdd vss
xbias vdd vbn vbq vbx vss swale_bias
xdriver inp inn gp gn vbn vbq env vdd vss swale_driver
xquad dp dn gp gn vbx env vss swale_quad
xload dp dn env out vss swale_load
.ends swale_pa
