* 50 ohm in series between the ports
rseries rf rfout 50
