* the divided clocks ck2g and ck1g, as bench div2 measures them at the cell pins with the second
* rank, the decimator and c2c_clk on them (schematic, run on 6a1c9ad; Design failures, second
* demux rank's clocks without their loads), for the cell decks that take one of those clocks
*
* | corner  | ck2g edge, ps | ck2g swing, mVppd | ck1g edge, ps | ck1g swing, mVppd |
* | tt      | 95.3          | 615               | 126.7         | 613               |
* | ss_hot  | 96.3          | 608               | 140.6         | 630               |
* | ss_cold | 99.8          | 631               | 150.0         | 641               |
* | ff_cold | 87.4          | 598               | 102.0         | 579               |
*
* edges are 20 to 80 % of the differential clock, the mean of rise and fall. The corner is read
* from the temperature and vdd (hot above 66 C, cold below -6.5 C, and cold with vdd under 1.2 V
* is ss_cold), so a crossed corner takes the locked corner nearest to it in both.
* each side is tanh(a sin(2 pi (t - cross) / period)) / tanh(a) of a quarter of the swing about
* cm, so p - n crosses zero rising at cross plus whole periods and falling half a period later,
* with the measured swing. a sets the 20 to 80 % edge: it solves
* asin(atanh(0.6 tanh(a)) / a) = pi edge / period, and tests/test_decks.py checks each value
* against the table. The wave has no corner, because a clamped linear ramp, whose corners set no
* breakpoint, took the time step to 1e-23 s at the clock's emitter follower at ss_hot.
* the internal nodes carry the shape and the swing from behavioural sources, which need no
* ground path

.subckt ck2g_clock p n cm period=500p cross=375p
bshape a 0 v = {temper > 66 ? 0.505 : temper < -6.5 ? (vdd < 1.2 ? 0.325 : 0.832) : 0.548}
bswing swing 0 v = {temper > 66 ? 0.608 : temper < -6.5 ? (vdd < 1.2 ? 0.631 : 0.598) : 0.615}
bp p cm v = {v(swing) / 4 * tanh(v(a) * sin(6.283185307 * (time - cross) / period)) / tanh(v(a))}
bn n cm v = {-v(swing) / 4 * tanh(v(a) * sin(6.283185307 * (time - cross) / period)) / tanh(v(a))}
.ends ck2g_clock

.subckt ck1g_clock p n cm period=1n cross=500p
bshape a 0 v = {temper > 66 ? 1.373 : temper < -6.5 ? (vdd < 1.2 ? 1.222 : 2.117) : 1.610}
bswing swing 0 v = {temper > 66 ? 0.630 : temper < -6.5 ? (vdd < 1.2 ? 0.641 : 0.579) : 0.613}
bp p cm v = {v(swing) / 4 * tanh(v(a) * sin(6.283185307 * (time - cross) / period)) / tanh(v(a))}
bn n cm v = {-v(swing) / 4 * tanh(v(a) * sin(6.283185307 * (time - cross) / period)) / tanh(v(a))}
.ends ck1g_clock
