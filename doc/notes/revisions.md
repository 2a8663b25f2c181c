# Revisions of the blocks

## 1. Second cut

Every device in `circuits/` is now drawable: every gate is 20 nm long, and a device that was longer became a series stack of 20 nm gates on one gate net (or a single 20 nm gate where the length was not needed, with the reason beside it). The transistor counts of the blocks, all of which the transistor loop run simulates, are listed below.

| Block | First cut | Second cut | Change |
|---|---|---|---|
| bias | 40 | 78 | threshold-referenced branch mixed into nring, stacks |
| ring | 163 | 339 | mirror gates on the filtered nring, power-down in the drains, 16-instance stacked ratio mirrors, slvt starvers |
| idac | 95 | 191 | fine segment of eight equal units, stacks |
| cp | 99 | 126 | stacks |
| outbuf (with its kit cells) | 90 | 116 | synchroniser cleared while en is low |
| control drivers (29 and 37 BUFx2) | 174 | 222 | eight drivers for the fine units |

The ring's current is nearly flat in temperature, so the ring moves less than 600 ppm/K at its lock code at every corner and the model bench's 165 K ramp holds lock. Because the specification's corners pair the slow process with heat and the fast one with cold, the flat current no longer offsets the process, and the ring's band step grows from about 190 MHz at ss to 375 MHz at ff, with the DAC LSB from 0.26 to 0.52 MHz. The logic's approximation therefore starts with a first step of 16 M LSB, which reaches its target with the LSB 1.5 times the reset field's value, and the divide mask grew to 512 cycles for the raises that stop at their ceiling at ss (logic note, Section 7). In lock the delta-sigma moves only the eight fine units, each of one LSB, and the logic re-centres them (coarse code and count together) when the count would leave 0 to 8, so the binary part's carries are met only on a re-centre. The DAC bench runs the 30 named seeds at every corner and prints the worst fine step as the project's own row `dac_fine_step` (at most 2 LSB).

The output's duty under mismatch still misses. The buffer bench runs the ring at 4.0 GHz into outbuf and the spine under 30 named seeds at every corner, starting each seed from the nominal ring's node voltages, and three attempts are recorded (buffer note). On the first cut's ring, with ratio mirrors of 8 instances, 10, 8 and 12 seeds of 30 fell outside 47 to 53 % at tt, ss and ff. With the second cut's 16-instance ratio mirrors the standard deviation fell from 3.7 to 2.1 % at tt and 7, 6 and 7 seeds stay outside (worst 55.4, 54.7 and 56.3 %). Mismatch of one device group at a time puts half of the variance on the ring's single-instance core inverters and most of the rest on the starvers (ring note). A self-biased outbuf input stage that slices the ring node at its mean met the row at every corner (standard deviation 0.7 to 1.0 %, no seed outside), but the ring bench's operating point failed with it, so it is not in the netlist.

Each block's shortest bench was also run once at the crossings that the specification's ranges allow (slow and cold, fast and hot at 0.665 V, and the passives against the transistors). Every block met its figures there, and the ring's reach at 0.665 V and -40 °C is kept as two rows of the project's own configuration (`ring_cold_reach`, `ring_cold_margin`), printed by the ring bench at every corner. The results are in `doc/crossings.rst`.
