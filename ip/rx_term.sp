.subckt rx_term pad_p pad_n out_p out_n vtt vcc vss

* pad
* the kit's bond-pad model is empty, so the pad is an estimate
cpad_p pad_p vss 90f  $ pad estimate
cpad_n pad_n vss 90f  $ pad estimate

* esd
xdu_p vcc pad_p vss diodevdd_2kv
xdd_p vcc pad_p vss diodevss_2kv
xdu_n vcc pad_n vss diodevdd_2kv
xdd_n vcc pad_n vss diodevss_2kv

* termination
* the legs return to their own pin, so the transmitter's current through them stays out of vcc
xrt_p vtt pad_p vss rppd w=10u l=1.65u  $ 50 ohm a side, untrimmed
xrt_n vtt pad_n vss rppd w=10u l=1.65u

* route to the ctle
xrw_p pad_p out_p vss rsil w=6u l=0.5u  $ top-metal route of about 1 ohm
xrw_n pad_n out_n vss rsil w=6u l=0.5u
cw_p out_p vss 10f  $ estimated wire load
cw_n out_n vss 10f  $ estimated wire load

.ends rx_term
