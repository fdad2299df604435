* bias_gen: constant-gm (beta multiplier) reference on rppd with a start-up circuit, and six
* ~10 uA references, one per OTA.
*
* Ports: vdda vssa, pdb_e (0/vdd logic level: 1 = even OTAs on), ib1..ib6.
* Direction: each ibK is SOURCED by a PMOS mirror output of this cell into the OTA's ib pin
* (ota_tel sinks it into its vcmi replica, pin at about 0.4 V). ib1 pair-1 odd, ib2 pair-1 even,
* ib3 pair-2 odd, ... ; ib2, ib4, ib6 are cut by series NMOS switches when pdb_e is low.
*
* Core: M1 (diode) and M2 (4x M1, source on R) carry 5 uA each, set by the PMOS mirror M3/M4.
* M1 and M2 run in moderate inversion (between I = n*Ut*ln(4)/R and the square law), so R was
* set by simulation: about 19 kOhm of rppd for 5 uA at tt; the
* current is PTAT over the rppd temperature coefficient. gm of M1 = 1/R-like, constant over
* process: the OTA's gm tracks it. Long L (2 um) everywhere for mirror accuracy at the different
* Vds of the outputs.
* Start-up: a weak always-on PMOS (about 0.1 uA) pulls su up while vbn is low; MS3 then pulls
* current from vbp into vbn, which starts the loop from the zero-current state. Once vbn is up,
* MS2 pulls su to ground and MS3 is off (its Vgs = su - vbn < 0).
* Junction areas: as=ad=W*0.29u, ps=pd=2*(W+0.29u).
.subckt bias_gen vdda vssa pdb_e ib1 ib2 ib3 ib4 ib5 ib6

* ---- core (5 uA a branch)
* M1: diode, unit NMOS
xm1 vbn vbn vssa vssa sg13_lv_nmos w=2u l=2u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* M2: 4 units (ln 4 sets the PTAT voltage on R), separate matched finger width
xm2 vbp vbn vr vssa sg13_lv_nmos w=8u l=2u ng=4 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* R: rppd, w=0.5 um, l=37 um (about 19 kOhm): sets 5 uA a branch at tt (schematic)
xr1 vr vssa vssa rppd w=0.5e-6 l=37e-6 b=0 m=1
* M3: PMOS diode; M4: mirror into M1 (equal, 1:1 loop)
xm3 vbp vbp vdda vdda sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xm4 vbn vbp vdda vdda sg13_lv_pmos w=4u l=2u as=1.16p ad=1.16p ps=8.58u pd=8.58u

* ---- start-up
* MS1: weak always-on pull-up of su, about 0.1 uA (long, narrow)
xms1 su vssa vdda vdda sg13_lv_pmos w=0.15u l=10u as=0.0435p ad=0.0435p ps=0.88u pd=0.88u
* MS2: pulls su down once vbn is up
xms2 su vbn vssa vssa sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* MS3: injects from vbp into vbn while su is high
xms3 vbp su vbn vssa sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* ---- outputs: 2 x M3 each (10 uA), sourced into the OTA's ib pin
xmo1 ib1 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmo2 o2 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmo3 ib3 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmo4 o4 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmo5 ib5 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
xmo6 o6 vbp vdda vdda sg13_lv_pmos w=8u l=2u ng=2 as=2.32p ad=2.32p ps=16.58u pd=16.58u
* even outputs cut by pdb_e: NMOS series switches (gate at vdd, pin near 0.4 V: about 10 mV)
xmk2 o2 pdb_e ib2 vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmk4 o4 pdb_e ib4 vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xmk6 o6 pdb_e ib6 vssa sg13_lv_nmos w=1u l=0.13u as=0.29p ad=0.29p ps=2.58u pd=2.58u
* estimated wire loads: each ib line runs about 100 um to its OTA (about 10 fF)
cw1 ib1 vssa 10f
cw2 ib2 vssa 10f
cw3 ib3 vssa 10f
cw4 ib4 vssa 10f
cw5 ib5 vssa 10f
cw6 ib6 vssa 10f
.ends bias_gen
