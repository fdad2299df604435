* Bench load: the next pair's sampling network, as the pair output sees it: its two bootstrapped
* sampling switches (Cs and Cf bottom plates of a side on one bootstrap), 4 + 4 cap_cmim units a
* side, the top-plate switch to a CM level, its sub-ADC's input (about 5 fF a side, estimated)
* and 15 fF of wire a side. s and sa are 0/vddd levels, passed through drv cells like the pair's.
.subckt nextload inp inn s sa vcmx vddd vdda vssa
xds s ls lsb vddd vssa drv n=2
xdsa sa lsa lsab vddd vssa drv n=2
xsp inp bsp bfp ls lsb vdda vssa bootsw2 w=4u
xsn inn bsn bfn ls lsb vdda vssa bootsw2 w=4u
xsa vcmx tp tn lsa lsab vdda vssa bootsw2 w=2u
xc1 tp bsp cap_cmim w=7.0e-6 l=7.0e-6
xc2 tp bsp cap_cmim w=7.0e-6 l=7.0e-6
xc3 tp bsp cap_cmim w=7.0e-6 l=7.0e-6
xc4 tp bsp cap_cmim w=7.0e-6 l=7.0e-6
xc5 tp bfp cap_cmim w=7.0e-6 l=7.0e-6
xc6 tp bfp cap_cmim w=7.0e-6 l=7.0e-6
xc7 tp bfp cap_cmim w=7.0e-6 l=7.0e-6
xc8 tp bfp cap_cmim w=7.0e-6 l=7.0e-6
xc9 tn bsn cap_cmim w=7.0e-6 l=7.0e-6
xc10 tn bsn cap_cmim w=7.0e-6 l=7.0e-6
xc11 tn bsn cap_cmim w=7.0e-6 l=7.0e-6
xc12 tn bsn cap_cmim w=7.0e-6 l=7.0e-6
xc13 tn bfn cap_cmim w=7.0e-6 l=7.0e-6
xc14 tn bfn cap_cmim w=7.0e-6 l=7.0e-6
xc15 tn bfn cap_cmim w=7.0e-6 l=7.0e-6
xc16 tn bfn cap_cmim w=7.0e-6 l=7.0e-6
* its top plates return to a CM level through the summing node of an OTA that is not here:
* 10 fF of input-pair and wire capacitance a side
ctp tp vssa 10f
ctn tn vssa 10f
ccp inp vssa 20f
ccn inn vssa 20f
.ends nextload
