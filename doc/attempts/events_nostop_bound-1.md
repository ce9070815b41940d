# events_nostop_bound, attempt 1: a pfet clamp on the charge node

What was changed: a pfet with its gate at vref clamped the TAC's charge node,
so that a missing STOP could not charge C_H past about 0.75 V.

What it gave: the clamp leaked at ff_hot and bent the charge (3.6 mV bow at
gain code 31), and it clamped only at 0.93 to 1.27 V across the corners.

Run: the tac_tran block bench (`make block BENCH=tac_tran`), schematic, at
the three corners, during the first circuit. The clamp was removed.
