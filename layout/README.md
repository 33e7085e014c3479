# Layout notes

The core's three leaf cells are drawn by one klayout.db script, `layout/core.py`, from the
kit's PCells (`make layout`, GDS in build/gds/, never committed). Each cell module holds its
sizes as constants at its top, and LVS against circuits/ catches any drift between the two.
Extraction is capacitance only, so the series resistance and inductance that matter are
estimated here by hand and carried in the circuit where they count.

| cell | size (um) | drawn as |
|---|---|---|
| lna_core | 95.6 x 31.2 | twelve columns of rfnmos, each M2 cell above its M1 cell with shared guard rings; MB as two plain nmos cells turned 90 degrees onto M1's row, between dummies; MBC above MB; RB along the bottom, CB at the right |
| replica_pair | 29.0 x 54.8 | an 8 x 7 grid of four-finger units, MA's six in the middle, MR's twenty-four around them, a ring of dummies; RS below between two dummy rppd |
| comparator | 123.4 x 51.0 | input pair as A B B A rows with a dummy row above and below; NMOS and PMOS latch pairs and precharge mirrored about the centre line; the two 3 pF capacitors mirrored at the sides; the two 2 kohm input resistors mirrored below them; buffers, SR latch and output inverter above the latch |

## lna_core

- M1's sources and M2's drains are each collected on a plate of Metal4, Metal5 and TopMetal1
  over their row, and x joins the columns on a Metal4 bus between the plates. The rfnmos cells
  are drawn with `Met2Cont="No"`, and Metal2 pads sit only where a strip meets a strap of its
  own net, which cut the d to x coupling from 78 to 45 fF against the default cell.
- The extraction (`signoff extract signoff/lna_core.toml lna_core`, total wiring capacitance on
  each net) gives 58.6 fF on g, 55.7 fF on s, 99.1 fF on x and 69.3 fF on d, far above
  the 8 to 15 fF that the schematic carried before the cell was drawn. About 25 fF of g's is
  the rfnmos gate ring against its guard ring. Lg, Ls and the tank were retuned on the
  extracted core.
- M1's source route, from the devices to the s label at the plate centre, is about 2.8 pH and
  0.45 ohm. The inductance is the partial self-inductance of a bar,
  L = 0.2 l [ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l] nH with l, w and t in mm, with the mutuals of
  the twelve parallel via stacks added and the plate taken at a third of its bar value because
  it is fed along its length. The resistance is mostly vias at 9 ohm a cut. The 2.8 pH is
  counted in Ls: the coil in circuits/carrier_lna.spice is 0.697 nH for an Ls of 0.7 nH. A feed
  at a plate end instead of its centre would add about 8 pH.
- MB's source route to its tie strip is about 3.75 ohm, so MB drops 1.6 mV where M1 drops
  1.15 mV, which raises the real mirror ratio by about 0.5 %. The extraction does not see it.

## replica_pair

- The grid holds MA's six units as a 2 x 3 block at the centre, so MA and MR share one
  centroid. Every unit faces the same way, and the dummies have every terminal on vss.
- Each row boundary carries Metal2 tracks for va, vb, vss and rs, and straps in Metal3 to
  Metal5 join them, with the va and vb taps over the two middle columns.
- The series metal between MR's sources, RS and vss, from the sheet resistances of the kit's
  typical ITF (Metal1 0.110 ohm/sq, Metal2 to Metal5 0.088 ohm/sq, 9 ohm a via), is about
  0.47 ohm from the sources to RS and 0.06 to 0.12 ohm from RS to vss, so 0.53 to 0.59 ohm in
  series with RS (about 65 ohm). That moves gm RS by about -0.7 %. These are hand estimates. A trial extraction with wire
  resistance (`parasitics = "rc"`, in a scratch configuration that is not kept and not used in sign-off) put 1.76 ohm on the MA side and
  1.39 ohm on the MR side at 1.76 mA, a net -0.37 ohm on RS's side, so about +0.5 % of gm RS.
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
