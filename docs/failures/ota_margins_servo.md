# ota_margins bench: operating point settled in a railed state

Seen: first deck, the input difference servoed by an unbounded gain of 1e3: the op found a
solution with 35 V on the servo node, both outputs near ground and a garbage vdss of 12 V.
Cause: an unbounded servo lets the DC solver reach a state where the OTA is saturated and the
servo cannot pull it back (a second, spurious DC solution).
Fix: servo bounded to +-50 mV (tanh); the OTA needs 0.2 mV. The deck also checks that the output
difference reached its target, and prints no margin otherwise.
