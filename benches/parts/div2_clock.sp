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
* each side is a trapezoid about cm with linear ramps; p - n crosses zero rising at cross plus
* whole periods and falling half a period later. The ramps run at the measured 20 to 80 % slope
* from rail to rail, so the edge reads as measured and the crossings stay where the deck's data
* expect them at every corner.
* the internal nodes carry ps and volts from behavioural sources, which need no ground path

.subckt ck2g_clock p n cm period=500p cross=375p
bedge edge 0 v = {temper > 66 ? 96.3 : temper < -6.5 ? (vdd < 1.2 ? 99.8 : 87.4) : 95.3}
bswing swing 0 v = {temper > 66 ? 0.608 : temper < -6.5 ? (vdd < 1.2 ? 0.631 : 0.598) : 0.615}
* time since the last rising crossing, and the signed time to the nearer crossing (positive
* while p is above n), in ps
bphase phase 0 v = {1e12 * (time - cross - period * floor((time - cross) / period))}
bdist dist 0 v = {v(phase) < 0.5e12 * period ? min(v(phase), 0.5e12 * period - v(phase)) : -min(v(phase) - 0.5e12 * period, 1e12 * period - v(phase))}
* 0.6 of the swing in one 20 to 80 % edge
bp p cm v = {v(swing) / 4 * max(-1, min(1, 1.2 * v(dist) / v(edge)))}
bn n cm v = {-v(swing) / 4 * max(-1, min(1, 1.2 * v(dist) / v(edge)))}
.ends ck2g_clock

.subckt ck1g_clock p n cm period=1n cross=500p
bedge edge 0 v = {temper > 66 ? 140.6 : temper < -6.5 ? (vdd < 1.2 ? 150.0 : 102.0) : 126.7}
bswing swing 0 v = {temper > 66 ? 0.630 : temper < -6.5 ? (vdd < 1.2 ? 0.641 : 0.579) : 0.613}
bphase phase 0 v = {1e12 * (time - cross - period * floor((time - cross) / period))}
bdist dist 0 v = {v(phase) < 0.5e12 * period ? min(v(phase), 0.5e12 * period - v(phase)) : -min(v(phase) - 0.5e12 * period, 1e12 * period - v(phase))}
bp p cm v = {v(swing) / 4 * max(-1, min(1, 1.2 * v(dist) / v(edge)))}
bn n cm v = {-v(swing) / 4 * max(-1, min(1, 1.2 * v(dist) / v(edge)))}
.ends ck1g_clock
