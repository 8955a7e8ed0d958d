* Passive mixer, double balanced
* Four transmission gates. lo_p high joins rf_p to if_p and rf_n to if_n,
* lo_n high crosses them. Junction areas follow the kit's finger formula.
.subckt mixer lo_p lo_n rf_p rf_n if_p if_n vdd vss

* straight pair, on with lo_p
* 35u/0.13u gives R_SW about 30 ohm at V_MIX
xn1 rf_p lo_p if_p vss sg13_lv_nmos w=35u l=0.13u ng=10 as=7.70p ad=6.65p ps=46.4u pd=38.8u
xn2 rf_n lo_p if_n vss sg13_lv_nmos w=35u l=0.13u ng=10 as=7.70p ad=6.65p ps=46.4u pd=38.8u
* PMOS narrower, it only helps on TX peaks
xp1 rf_p lo_n if_p vdd sg13_lv_pmos w=20u l=0.13u ng=6 as=4.80p ad=3.80p ps=29.5u pd=22.3u
xp2 rf_n lo_n if_n vdd sg13_lv_pmos w=20u l=0.13u ng=6 as=4.80p ad=3.80p ps=29.5u pd=22.3u

* crossed pair, on with lo_n
xn3 rf_p lo_n if_n vss sg13_lv_nmos w=35u l=0.13u ng=10 as=7.70p ad=6.65p ps=46.4u pd=38.8u
xn4 rf_n lo_n if_p vss sg13_lv_nmos w=35u l=0.13u ng=10 as=7.70p ad=6.65p ps=46.4u pd=38.8u
xp3 rf_p lo_p if_n vdd sg13_lv_pmos w=20u l=0.13u ng=6 as=4.80p ad=3.80p ps=29.5u pd=22.3u
xp4 rf_n lo_p if_p vdd sg13_lv_pmos w=20u l=0.13u ng=6 as=4.80p ad=3.80p ps=29.5u pd=22.3u
.ends mixer
