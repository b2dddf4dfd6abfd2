* the ell turned round, 50 ohm to ground at port 1, then 100 ohm in series
rshunt rf 0 50
rseries rf rfout 100
