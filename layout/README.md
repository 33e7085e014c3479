# Layout notes

The core's three leaf cells are drawn by one klayout.db script, `layout/core.py`, from the
kit's PCells (`make layout`, GDS in build/gds/, never committed). Each cell module holds its
sizes as constants at its top, and LVS against circuits/ catches any drift between the two.
Extraction is capacitance only, so the series resistance and inductance that matter are
estimated here by hand and carried in the circuit where they count.

| cell | size (um) | drawn as |
|---|---|---|
| lna_core | 208.3 x 41.8 | a row of sixteen rfnmos cells (a dummy, MB, twelve M1, MB, a dummy), M2's row of twelve above it with shared guard rings, and M3's row of twelve (nine M3, three dummies) above a gap for the M2 gate buses; each MBC half above its MB cell and each RSB below it; RB along the bottom; vcash's bias and cmim at the left end, vcasl's right of the row, CB at the right end |
| replica_pair | 29.2 x 54.8 | an 8 x 7 grid of four-finger units, MA's six in three pairs mirrored through the centre, MR's twenty-four around them, a ring of dummies; RS below between two dummy rppd |
| comparator | 123.4 x 51.0 | input pair as A B B A rows with a dummy row above and below; NMOS and PMOS latch pairs and precharge mirrored about the centre line; the two 3 pF capacitors mirrored at the sides; the two 2 kohm input resistors mirrored below them; buffers, SR latch and output inverter above the latch |

## lna_core

- Each M1 cell has its M2 cell right above it in the shared guard rings. M2's cells in columns
  1, 6 and 10 (counted from 0 at the left M1 cell) have their gates on vcas, so the three spread
  over the row, and the other nine are on vcash. M3's row stands 5.2 um above M2's, with an M3
  cell over each vcash column and a dummy over each vcas column, so every M1 column steers into
  the cell right above it. The gap holds the M2 gate buses: vcas on Metal1 alone and vcash on
  Metal1 and Metal2 above it, so that the vcash feeds rise from their gate rings on Metal2
  across vcas. M3's gates rise the same way to the vcasl bus over their row, and icore's Metal3
  bus runs above vcasl, clear of every Metal3 strap.
- M1's sources and M2's drains are each collected on a plate of Metal4, Metal5 and TopMetal1
  over their row, and x joins the columns on a Metal4 bus between the plates. x reaches M3's
  sources on the right-half Metal3 straps, which run on from M2 through the gap; in the vcas
  columns they stop at M2. M3's drains go up on the left-half straps to a vdd plate of
  TopMetal1 alone, which keeps Metal4 off the x straps in that row. The rfnmos cells are drawn
  with `Met2Cont="No"`, and Metal2 pads sit only where a strip meets a strap of its own net,
  which cut the d to x coupling from 78 to 45 fF against the default cell.
- MB's two cells are M1's own cell at the two ends of M1's row, inside the shared guard ring,
  each with a dummy cell beyond it whose strips and gate are tied to the ring. M3's dummies are
  tied the same way, and M3's guard ring joins M1's on Metal1 beyond the right end of the gate
  buses. All cells face the same way. `$PYTHON_EXE layout/centroids.py build/gds/lna_core.gds
  lna_core` reads the cells' centres from the GDS and sorts them by the net on their gate ring:

  | gate net | cells | centroid (um) | mean r^2 about it (um^2) |
  |---|---|---|---|
  | g (M1) | 12 | (23.590, 7.440) | 181.25 |
  | icore (MB) | 2 | (23.590, 7.440) | 642.62 |
  | vcas (M2) | 3 | (24.240, 12.980) | 206.18 |
  | vcash (M2) | 9 | (23.373, 12.980) | 172.76 |
  | vcasl (M3) | 9 | (23.373, 25.140) | 172.76 |
  | vss (dummies, two in M1's row and three in M3's) | 5 | (23.980, 18.060) | 541.22 |

  No three of the twelve columns centre exactly, so vcas sits 0.65 um right of M1's centroid.
- Each switched gate line has its bias at one end of its bus, vcash's left of the mirror and
  vcasl's right of icore's riser. Outward from its vss conductor, each block has two columns
  of diodes and then the 20 um rppd. The inner column holds the floor diode with the
  pull-down above it, the outer one the diode pair, upper over lower. The feed's gate bar
  runs under the floor diode and the pair's lower diode, and one substrate tie lies over
  both columns. The floor diode's sources and the pull-down's drain meet on a Metal1 strap
  (offh or offl) level with the pair's middle bar, and the pull-down's source runs across to
  the conductor below its gate pad. The rppd's foot is on the feed strap (ish or isl) and its
  far head lies under the gate bus. Beyond the rppd a via stack takes the bus end up to
  TopMetal1, which joins the 40 x 40 um cmim's top plate over a 4.7 um wide strap.
- xch's bottom plate reaches the left end of the guard ring on Metal5. On the right, vcasl's
  conductor and xcl's bottom plate come down to a Metal5 landing below the bias block, which
  is tied to the right end of the ring, and CB's bottom plate joins xcl's on Metal5. CB stands
  beyond xcl so that the vcasl bus stays short. icore reaches CB's top plate on a 1 um Metal3
  run under xcl, which rises to TopMetal1 in the 3 um gap between the two cmims.
- Magic extracts every finger of an RF cell as a one-finger device. `make merged` runs
  `signoff extract layout/magic.toml lna_core --to build/magic` and then `layout/merge_rf.py`,
  which restores each drawn cell as one instance of its drawn w and ng (rfmode=1,
  pre_layout=0) into build/merged/lna_core.spice, the netlist that both sign-off
  configurations simulate: 35 cells from 224 one-finger devices, while the five dummy cells
  keep their fingers. With the `extracted` key, `signoff extract signoff/lna_core.toml`
  copies that netlist, so Magic's own comes from layout/magic.toml.
- The merged netlist from `make all` on this layout keeps all 467.5 fF of Magic's wiring
  capacitance. By net:

  | net | wiring capacitance (fF) |
  |---|---|
  | g | 59.0 |
  | s | 55.8 |
  | x | 150.9 |
  | d | 69.5 |
  | vcas | 44.1 |
  | vcash | 96.7 |
  | vcasl | 82.8 |
  | icore | 42.2 |

  d couples 46.0 fF to x, 9.6 fF to vcash and 3.4 fF to vcas. x has grown from 99.0 fF with
  the M3 row: 28.0 fF of it is to vdd and 14.4 fF to vcasl, nearly all inside the M3 cells
  (each cell's strips against the other net's strips and against its own gate ring). A
  trial with the vdd stacks cut to a landing at the top of each strap saved only 0.5 fF.
  About 25 fF of g's is the rfnmos gate ring against its guard ring. icore's has grown from
  35.2 fF with its run under xcl to CB.
- M1's source route, from the devices to the s label at the plate centre, is about 2.8 pH and
  0.45 ohm. The inductance is the partial self-inductance of a bar,
  L = 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] nH with l, w and t in mm, with the mutuals of
  the twelve parallel via stacks added and the plate taken at a third of its bar value because
  it is fed along its length. The resistance is mostly vias at 9 ohm a cut. The 0.45 ohm is
  carried as the coil's rfeed in circuits/carrier_lna.spice; the 2.8 pH (0.4 % of Ls) is left
  out. A feed at a plate end instead of its centre would add about 8 pH.
- From the farthest gate to the via stack at its cmim, the vcash bus runs 64 um and the vcasl
  bus 66 um, both 2 um of Metal1 and Metal2 (0.049 ohm/sq in parallel). By the bar formula
  above, with w + t = 3.5 um, that is 1.6 ohm and 52 pH for vcash and 1.6 ohm and 55 pH for
  vcasl. With the cmim's 13.3 ohm at 5 GHz the farthest gates see 11.7 and 11.6 ohm to vss,
  the route's inductance taking a little off the cmim's reactance, and every other gate lies
  between that and the cmim alone. The extraction carries none of this.
- The coil model's series resistance also stands at DC: 1.94 ohm for Ls's 0.74 nH at Q 12.
  Each MB cell carries one M1 cell's current, so RSB is 12 times that (23.2 ohm, rppd
  w = 10 um, l = 0.625 um). Per cell the routes match within about 0.5 ohm by hand
  estimate: both start from the same Metal2 pads on the source strips (about 3 ohm a cell),
  then M1 runs through Via3, Via4 and TopVia1 to the plate (about 2.4 ohm a cell, 0.2 ohm
  of the 0.45 ohm above), and MB through its Metal3 strap (0.5 ohm) and eight Via1 and eight
  Via2 on RSB's head (2.25 ohm). The extraction sees none of these resistances.
- The inner nets xb1, xb2, sb1, sb2, x, vcash, vcasl, ishm, islm, offh and offl are labelled,
  so that the benches can probe them by name on the extracted netlist. The ports ish, isl,
  gain_low and gain_high are labelled on Metal1 at their bias blocks (the feed strap under
  each block's diodes and each pull-down's gate pad).

## replica_pair

- MA's six units sit in three pairs mirrored through the array centre, one unit in each
  inner column, so MA and MR share one centroid and the same spread about it. Every unit
  faces the same way, and the dummies have every terminal on vss.
  `$PYTHON_EXE layout/centroids.py build/gds/replica_pair.gds replica_pair` sorts the units by
  their drain net:

  | drain net | units | centroid (um) | mean r^2 about it (um^2) |
  |---|---|---|---|
  | va (MA) | 6 | (12.370, 19.300) | 104.29 |
  | vb (MR) | 24 | (12.370, 19.300) | 104.29 |

- Every column carries the same four straps (vss, va, vb and rs, Metal3 to Metal5, 0.5 um at a
  0.8 um pitch) from the bottom ring to the top ring, and every row boundary carries all four
  Metal2 tracks. MA and MR units have the same Metal1 plates, so only the Via1 onto a track
  sets a unit's net. The va and vb labels sit on the straps of the two middle columns.
- No metal crosses RS's body: the rs straps end on the pad above RS, and RS's lower head
  reaches vss through a pad below it and two side bars beside the array, which also take
  every vss track and the ring.
- The four straps a column raise the wiring capacitance from 406 to 925 fF, about 414 fF on va
  and 467 fF on vb. Against the pair's 15 mS that is a time constant near 30 ps, far inside
  the 50 ns that the loop gives the pair to settle.
- The series metal between MR's sources, RS and vss has not been estimated again by hand for
  this floorplan. A scratch extraction with wire resistance (`parasitics = "rc"`, in a
  configuration that is not kept and not used in sign-off) moved the typical balance code by
  +0.29, against +0.44 for the previous floorplan.
- The worst distance from N+ to a tie is about 13 um.

## comparator

- Each input device is split in two halves, drawn in four rows A B B A on the vertical axis,
  with two rows flipped so that the dp and dn buses face each other.
- The clock rises on both sides of the cell, so it couples alike into both input gate lines.
- The extraction (`signoff extract signoff/comparator.toml comparator`) balances to within 1 %: dp and dn carry 17.85 and 17.84 fF, om and op 12.57
  and 12.40 fF. Magic extracts each finger as its own device, 144 MOS devices of which 34 are
  shorted dummies, so one ramp run takes about 14 s against 3.6 s on the schematic.
- The input resistors carry no DC current, so their wiring resistance does not matter.

## Substrate ties

Every part of every N+ area outside NWell must lie within 20 um of a substrate tie (LU.b). The
kit's deck only asks that some part of each area does, so `layout/lu_b.py` measures the rule as
written: it grows the ties by a 20 um circle and prints the N+ area left outside, which the
`lu_b` bench of the amplifier's sign-off holds at zero for each drawn cell.
