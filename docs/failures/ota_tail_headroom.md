# ota_tel: tail current source does not fit under the 0.44 V swing floor

Seen: first cut with a tail device (gate at vcmi, replica-biased): at the output CM the NMOS
cascode sat in the linear region (Vds 0.10 V, vdss 0.16 V), and the tail itself ran at
Vds 0.14 V against a vdss of 0.24 V (tt, schematic).
Cause: PSP's saturation voltage does not fall below about 0.12 V even in weak inversion; three
stacked NMOS (tail, input, cascode) need about 0.39 V of vdss alone, against the 0.44 V floor of
the residue swing (review R4).
Fix: pseudo-differential input pair (sources on one wide power-down switch, about 3 mV), current
set by vcmi through a replica of one input finger. The summing-node CM is defined by the MDAC's
top-plate sampling at vcmi; the output CM by the SC CMFB. Margin at the swing ends
(ota_margins): 43 mV at tt, 12 mV at slow_cold (schematic), set by the NMOS cascode at 0.44 V.
