* Passive mixer, double balanced
* Four transmission gates. lo_p high joins rf_p to if_p and rf_n to if_n,
* lo_n high crosses them.
.subckt mixer lo_p lo_n rf_p rf_n if_p if_n vdd vss

* straight pair, on with lo_p
* 42u holds R_SW near 31 ohm with V_MIX at or above 0.17 V at slow
xn1 rf_p lo_p if_p vss sg13_lv_nmos w=42u l=0.13u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u
xn2 rf_n lo_p if_n vss sg13_lv_nmos w=42u l=0.13u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u
* V_MIX keeps the PMOS source-gate voltage near |VTP| at every corner, so it
* conducts only on large swings; one tenth of the NMOS spares the LO line.
xp1 rf_p lo_n if_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp2 rf_n lo_n if_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* crossed pair, on with lo_n
xn3 rf_p lo_n if_n vss sg13_lv_nmos w=42u l=0.13u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u
xn4 rf_n lo_n if_p vss sg13_lv_nmos w=42u l=0.13u ng=12 as=9.03p ad=7.98p ps=54.16u pd=46.56u
xp3 rf_p lo_p if_n vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
xp4 rf_n lo_p if_p vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
.ends mixer
