Design notes
============

Each entry is a design failure met while building jerrail, with its cause and the fix that went in.
Open items stay in ``signoff/pending`` until a run shows them closed.

Power path
----------

**b1 pulled to -0.49 V at start-up.** At tt the main Sw2 device (55 um) closed about 6 ns after its
5 um leading finger, while C1 still held about 1.3 V above an empty output. With vout near 0 V the
Sw2 NMOS is far stronger than at 0.78 V, so it won against Sw3 and the largest device voltage reached
2.29 V. The main Sw2 and Sw5 gates now rise through a weak PMOS (0.42/1 um) gated by a delayed p2, so
they turn on over several ns and still turn off fast. The leading finger went to 10 um and Sw3 and Sw7
to 50 um. b1 now stays above -0.08 V at tt.

**Full-rate output at ss_cold only 0.705 V.** Firing every cycle in the 1/2 ratio at 300 uA gave
0.793 V at tt but 0.705 V at ss_cold, against 0.775 V in the plan. The Sw2 and Sw8 NMOS halves near
0.78 V conduct at 7.7 kohm um at ss_cold against 3.6 kohm um at tt, and the slow main-device ramp of
the previous fix costs another 20 mV.
