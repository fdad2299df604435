* Bench stimulus: the phase lines of one pair from pulse sources, for block benches that run a
* pair without the logic (settle). Same ticks as the logic's table (architecture, "The pair,
* both modes"); tk is the tick (6.25 ns full rate, 12.5 ns half rate, or stretched for a
* settled reference), tr the edge (100 ps, as the logic's dac_bridge). A line high in two slots
* is two pulse sources in series. Ports: the pair-1 lines in the order of docs/interfaces.md,
* then pdb_e, then the next pair's s_o and sa_o (its sampling switch as the load).
* phases_full: A [1,8) B [9,16); sa advanced to 7 and 15; strobes one tick from sa's fall.
* Each OTA is held in reset until its amplify phase starts (rst_o [1,9), rst_e [9,17), R18); the
* CMFB share phases (cm_o [10,16), cm_e [2,8)) stay a tick clear of their refresh (= rst).
.subckt phases_full s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br pdb_e n_s n_sa tk=6.25n tr=100p
vso s_o 0 pulse(0 {vddd} {1*tk} {tr} {tr} {7*tk-tr} {16*tk})
vsao sa_o 0 pulse(0 {vddd} {1*tk} {tr} {tr} {6*tk-tr} {16*tk})
vao a_o 0 pulse(0 {vddd} {9*tk} {tr} {tr} {7*tk-tr} {16*tk})
vrsto rst_o 0 pulse(0 {vddd} {1*tk} {tr} {tr} {8*tk-tr} {16*tk})
vcmo cm_o 0 pulse(0 {vddd} {10*tk} {tr} {tr} {6*tk-tr} {16*tk})
vsto st_o 0 pulse(0 {vddd} {7*tk} {tr} {tr} {1*tk-tr} {16*tk})
vse s_e 0 pulse(0 {vddd} {9*tk} {tr} {tr} {7*tk-tr} {16*tk})
vsae sa_e 0 pulse(0 {vddd} {9*tk} {tr} {tr} {6*tk-tr} {16*tk})
vae a_e 0 pulse(0 {vddd} {17*tk} {tr} {tr} {7*tk-tr} {16*tk})
vafe af_e 0 pulse(0 {vddd} {17*tk} {tr} {tr} {7*tk-tr} {16*tk})
vrste rst_e 0 pulse(0 {vddd} {9*tk} {tr} {tr} {8*tk-tr} {16*tk})
vcme cm_e 0 pulse(0 {vddd} {18*tk} {tr} {tr} {6*tk-tr} {16*tk})
vrfe rf_e 0 pulse(0 {vddd} {9*tk} {tr} {tr} {8*tk-tr} {16*tk})
vste st_e 0 pulse(0 {vddd} {15*tk} {tr} {tr} {1*tk-tr} {16*tk})
vxo x_o 0 {vddd}
vxe x_e 0 0
vfe f_e 0 0
vbr br 0 0
vpd pdb_e 0 {vddd}
vns n_s 0 pulse(0 {vddd} {17*tk} {tr} {tr} {7*tk-tr} {16*tk})
vnsa n_sa 0 pulse(0 {vddd} {17*tk} {tr} {tr} {6*tk-tr} {16*tk})
.ends phases_full
* phases_half: S0 [1,6) S1 [7,11) S2 [12,16); sa advanced to 5, 10, 15; OTA_o reset in S0 up to
* amp1's start [1,7) and in the gap tick 11 [R1, R18]; share cm_o [8,10) and [13,16), a tick clear
* of reset; phase 3 = S2 (a_e, x_e, f_e); x_o open [11,17), a tick either side of phase 3 (break
* before make); br closed; OTA_e off. The next pair samples from the gap tick [11,16), sa [11,15),
* as the logic's pair 2 (rtl/ossrac_ctrl.sv): its caps leave the previous sample's charge while
* OTA_o is reset, not at phase 3's start (docs/failures/settle_states.md, cause 4).
.subckt phases_half s_o sa_o a_o rst_o cm_o st_o s_e sa_e a_e af_e rst_e cm_e rf_e st_e
+ x_o x_e f_e br pdb_e n_s n_sa tk=12.5n tr=100p
vso s_o 0 pulse(0 {vddd} {1*tk} {tr} {tr} {5*tk-tr} {16*tk})
vsao sa_o 0 pulse(0 {vddd} {1*tk} {tr} {tr} {4*tk-tr} {16*tk})
vao a_o 0 pulse(0 {vddd} {7*tk} {tr} {tr} {4*tk-tr} {16*tk})
vrsto1 rst_o r1 pulse(0 {vddd} {1*tk} {tr} {tr} {6*tk-tr} {16*tk})
vrsto2 r1 0 pulse(0 {vddd} {11*tk} {tr} {tr} {1*tk-tr} {16*tk})
vcmo1 cm_o c1 pulse(0 {vddd} {8*tk} {tr} {tr} {2*tk-tr} {16*tk})
vcmo2 c1 0 pulse(0 {vddd} {13*tk} {tr} {tr} {3*tk-tr} {16*tk})
vsto st_o 0 pulse(0 {vddd} {5*tk} {tr} {tr} {1*tk-tr} {16*tk})
vse s_e 0 pulse(0 {vddd} {7*tk} {tr} {tr} {4*tk-tr} {16*tk})
vsae sa_e 0 pulse(0 {vddd} {7*tk} {tr} {tr} {3*tk-tr} {16*tk})
vae a_e 0 pulse(0 {vddd} {12*tk} {tr} {tr} {4*tk-tr} {16*tk})
vafe af_e 0 0
vrste rst_e 0 0
vcme cm_e 0 0
vrfe rf_e 0 {vddd}
vste st_e 0 pulse(0 {vddd} {10*tk} {tr} {tr} {1*tk-tr} {16*tk})
vxo x_o 0 pulse({vddd} 0 {11*tk} {tr} {tr} {6*tk-tr} {16*tk})
vxe x_e 0 pulse(0 {vddd} {12*tk} {tr} {tr} {4*tk-tr} {16*tk})
vfe f_e 0 pulse(0 {vddd} {12*tk} {tr} {tr} {4*tk-tr} {16*tk})
vbr br 0 {vddd}
vpd pdb_e 0 0
vns n_s 0 pulse(0 {vddd} {11*tk} {tr} {tr} {5*tk-tr} {16*tk})
vnsa n_sa 0 pulse(0 {vddd} {11*tk} {tr} {tr} {4*tk-tr} {16*tk})
.ends phases_half
