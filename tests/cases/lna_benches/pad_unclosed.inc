* deliberate syntax error: the brace on rshunt is never closed, a fatal error in ngspice
rseries1 rf mid 8.578644
rshunt mid 0 {141.4214
rseries2 mid rfout 8.578644
