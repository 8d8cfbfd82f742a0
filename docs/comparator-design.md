# The column comparator as built

The comparator compares the column line with the shared ramp on one node. X, the gate of M1,
carries Cc from the column line and Cr from VRAMP, so the decision comes when the changes since AZ
balance, Cr x (VRAMP's rise) = Cc x (the column's fall). Cr/Cc = 0.770 maps the column's 0.6 V onto
VRAMP's least window span, 0.779 V, which the ramp generator gives at ss_wcs_lo with IBIAS 10 % low
(its signoff run at 76fdc91). The datasheet, docs/comparator.md, gives every row at every corner
and the sizing's predictions. This note gives what we learnt while building the cell.

Figures on the schematic come from study decks outside the project or from `cargo test --release
--test cmp_predicted` at ae6be65. Figures on the extracted cell come from `signoff sim` or `signoff
run signoff/comparator.toml` at the commit named.

## Circuit

- Y, the gate of M2, holds its AZ level on CH, which is as large as CC and CR together. Equal
  switches then move X and Y alike.
- The second stage's PMOS load M6 keeps on C6 the gate voltage at which it carries M5's current at
  D2's AZ level. Stage 2 therefore trips where stage 1 sat at AZ, and the mismatch of M5 and M6
  does not count.
- The output is a NOR of N2 and AZ. N2 sits at mid-supply during AZ, and the NOR's open PMOS stack
  keeps the output stage from drawing crowbar current there.
- SD, an NMOS held off between D2 and X, has SY's size. Before a decision D2 sits near VSS, and
  SY's leakage drains Y towards it. SD drains X alike. Without SD a 0.6 V signal decided 119 ns
  early at ff and 125 C on the schematic, and with it 26 ns early (study decks).
- The decks set gmin to 1 fS and give every node 1 fS to ground. With ngspice's default gmin of
  1 pS per junction, X fell by 114 uV and Y by 162 uV over 17.5 us of hold at tt, a thousand times
  their leakage in the models. Without the 1 fS to ground the operating point failed for a mismatch
  sample.

## What the layout changed

The first extraction, of the layout at 79012d0, judged the schematic's design badly. We found
three causes.

| effect on the extracted cell | cause | fix |
|---|---|---|
| offset after AZ -11 mV, against +1.4 mV on the schematic | AZ coupled 1.18 fF to D2 and 0.19 fF to D1; D2's kick reaches Y through SY until SY opens (13.5 mV per fF, from a cap added on the schematic) | a VSS track between the AZ and D2 tracks, which leaves 0.52 fF; the X switch 0.11 um wider (spec key switch_x_layout_um) |
| delay falling by 4.7 ns per 0.15 V of signal | COL couples 0.17 fF to Y, so Y moves with the signal, and the AC measure of Cr/Cc read X alone | Cr/Cc read on X - Y |
| delay 200 to 222 ns | D2 carries some 11 fF of wiring, 0.57 fF of it to N2 | tail 1.0 to 1.7 uA, with the pair at gm/ID 10 for less junction on D1 and D2 |

The X switch is now 0.65 um wide against SY's 0.5 um. On the schematic this gives +5.7 mV, so the
schematic alone misses offset_mc by design. The extracted cell gives +0.66 to +1.53 mV over 40
samples. The width was found by cmp_offset on the extracted cell, and the offset is steep in it:
0.63 um gave +0.10 mV and 0.645 um gave +1.06 mV. At +0.10 mV the no-signal run decided 119 ns
before the ramp at sf_wcs_hi. A redraw that moves D2 or AZ by a few tenths of a fF needs the width
found again.

## Delay spread

delay_spread is open in signoff/pending at 19.5 to 31.2 ns against 8 ns (signoff run at de1fef8).
The signals from 0.15 to 0.6 V decide within 0.4 ns of each other, and the no-signal run 19 to
31 ns sooner. On the schematic the whole spread is 0.6 to 0.9 ns.

We probed the extracted netlist at tt with the tail at 1.5 uA and C6 for a 15 % step. Before the
ramp the no-signal run has its second stage in the linear range (N2 at 2.46 V, G6 at 2.229 V).
Every other run starts with N2 held at VDD, and G6 has risen to 2.257 V through its 0.71 fF to N2.
At the same D2 on the way to the decision the signal runs need 0.8 mV more on X - Y. The difference
therefore lies in the second stage's state before the ramp, carried by the wiring from D2 and G6 to
N2, and not in the first stage.

These changes were tried in study decks on the extracted netlist at tt, each against the design
it started from:

| design | change | spread at tt | delay |
|---|---|---|---|
| tail 1.5 uA, C6 for a 15 % step | none | 37 ns | 197 ns |
| same | C6 five times larger | 18.9 ns | 205 ns |
| same | D2's wiring halved | 2.5 ns | 213 ns, because the halved AZ coupling raised the offset |
| same | a 1.8 fF kick from AZ onto G6, so that N2 starts at VDD in every run | 12.8 ns | 205 ns |
| final (tail 1.7 uA, C6 for a 5 % step) | none | 23.4 ns | 187 ns |
| same | D2's wiring halved, its AZ coupling kept | 51 ns | 131 ns |

The spread falls as the offset after AZ grows, because a larger offset holds the no-signal run's
stages where the others start. The offset row leaves too little room for that. A second stage that
does not rest at VDD before a decision would also remove the difference, but a clamp on N2 draws
the second stage's current through the whole wait, which the current row cannot pay.

## Crossings

`signoff sim signoff/crossings-comparator.toml cmp_tran` at 8878b99 ran 26 crossings. They are
every process against both cap corners at both supplies at 27 C, and the temperature ends: slow
and cold, fast and hot at the low supply, and typical at -40 and 125 C. docs/crossings-comparator.md
gives every value, and docs/misses.md lists the misses:

- delay misses at 125 C (209.0 ns at x_tt_hot, 202.7 ns at x_ss_hot_lo),
- current reaches 2.997 uA at x_ff_cold_hi,
- delay_spread misses at every crossing, as at the corners.
