* 100 ohm in series, then 50 ohm to ground at port 2
rseries rf rfout 100
rshunt rfout 0 50
