# ota_tel: PMOS cascode bias that tracks the corners (R4 at fast_hot)

Seen: ota_margins at fast_hot (schematic): the PMOS cascodes xm5/xm6 at -63 mV (at 0.78 V out) and
the replica's cascode at -90 mV; tt 43 mV, slow_cold 12 mV (NMOS cascode at the swing floor).

Cause: vbpc came from a long weak PMOS diode (0.7/2 um at 1.5 to 4.8 uA), whose Vsg rose from
0.69 V (slow_cold) to 0.85 V (fast_hot) while vdd rose from 1.14 to 1.26 V: the load drains y sat
0.11 V lower than they should at fast_hot, so the cascodes ran out of Vds at the top of the swing.
With vdss(load) about equal to vdss(cascode) the best y is the midpoint of vdda and the swing
top, (vdda + vcm + 0.16 V)/2, which leaves 124 to 134 mV of margin to share between the two.

Tried (operating point at the three corners, outside the benches): a Sooch stack (triode load copy
under a cascode diode) and a triode PMOS or an rppd in series with the diode: the drop they give
moved 2.5 to 3.5 times from slow_cold to fast_hot (the bias current moves 3 times there), against
the 1.3 times the midpoint needs; each left one corner 5 to 120 mV short.

Fix: vbpc = (vdda - Vsg of a cascode-finger diode) x Rc2/(Rc1 + Rc2), ratio 0.68, both resistors
rhigh (the ratio is what counts): y lands within 10 mV of the midpoint at every corner. Smallest
Vds - Vdsat at +-0.16 V outputs (ota_margins, vcmo = 0.6 V): tt 44.8 mV, slow_cold 12.8 mV,
fast_hot 41.0 mV, now set by the NMOS cascode at the floor (tt, slow_cold) and the input pair
(fast_hot); the PMOS side keeps 57 to 77 mV.
