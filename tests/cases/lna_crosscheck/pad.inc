* matched 3.0103 dB T pad between 50 ohm ports
rseries1 rf mid 8.578644
rshunt mid 0 141.4214
rseries2 mid rfout 8.578644
