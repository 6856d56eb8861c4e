* centre-tapped tank coil, pi model

.subckt coil tank_p tank_n ctap
* 2.4 nH differential: halves of 0.706 nH coupled by 0.7
l_p tank_p wind_p 0.70588n
l_n wind_n tank_n 0.70588n
k_pn l_p l_n 0.7

* Q of 11 at 1.86 GHz and 27 C; aluminium sets the temperature coefficient
r_p wind_p ctap 1.2748 tc1=3.9e-3
r_n ctap wind_n 1.2748 tc1=3.9e-3

* substrate
c_sub_p tank_p 0 25f
c_sub_n tank_n 0 25f
c_sub_ctap ctap 0 10f
.ends coil
