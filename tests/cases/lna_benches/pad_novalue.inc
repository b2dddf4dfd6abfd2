* deliberate syntax error: rseries1 has no value, and ngspice only warns and simulates the rest
rseries1 rf mid
rshunt mid 0 141.4214
rseries2 mid rfout 8.578644
