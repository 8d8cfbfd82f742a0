# The column comparator as built

The datasheet (docs/comparator.md, generated) gives every row at every corner and the sizing's
predictions. This page gives what the runs taught while the cell was built: why it is drawn as it
is, what its layout changed, and why one row is still open. Figures on the schematic come from study
decks outside the project or from `cargo test --release --test cmp_predicted` at ae6be65; figures on
the extracted cell from `signoff sim` or `signoff run signoff/comparator.toml` at the commit named.

## Circuit

- X, the gate of M1, carries Cc from the column line and Cr from VRAMP. The decision comes when
  the changes since AZ balance, Cr x (VRAMP's rise) = Cc x (the column's fall). Cr/Cc = 0.770 maps
  the column's 0.6 V onto VRAMP's least window span, 0.779 V, at ss_wcs_lo with IBIAS -10 % (the
  ramp generator's signoff run at 76fdc91).
- Y, M2's gate, holds its AZ level on CH, which is as large as CC + CR, so that the switches' charge
  moves X and Y alike.
- The second stage's PMOS load M6 keeps on C6 the gate voltage at which it carries M5's current at
  D2's AZ level. Stage 2 thus trips where stage 1 sat at AZ, and M5's and M6's mismatch does not
  count.
- The output is a NOR of N2 and AZ. During AZ, N2 sits at mid-supply; the NOR's PMOS stack is open
  there, so the output stage draws no crowbar current.
- SD is an NMOS held off between D2 and X, the size of SY. Before a decision D2 sits near VSS.
  SY's off leakage then drains Y towards D2, and SD drains X alike.
  - Without SD, a 0.6 V signal decided 119 ns early at ff and 125 C on the schematic. With SD it
    was 26 ns early (study decks, cmp_tran with temperatures).
- The decks set gmin to 1 fS and give every node 1 fS to ground (rshunt). ngspice's default gmin
  of 1 pS per junction drained X, Y and G6 by some 3.5 uV/us, a thousand times their leakage in
  the models: X fell 114 uV and Y 162 uV over 17.5 us of hold at tt (a study deck). Without rshunt,
  the operating point failed for a mismatch sample.

## What the layout changed

The first extraction was the helper's layout at 79012d0: six rows up the 10 um column, the plates
over them. It judged the schematic's design badly:

| effect on the extracted cell | cause found | fix |
|---|---|---|
| offset after AZ -11 mV (schematic +1.4 mV) | AZ coupled 1.18 fF to D2 against 0.19 fF to D1. D2's kick goes through SY into Y until SY opens: 13.5 mV per fF, measured with a cap added on the schematic. | a VSS track between the AZ and D2 tracks (0.52 fF left); the X switch 0.11 um wider, found by cmp_offset on the extracted cell (spec key switch_x_layout_um) |
| a delay that fell by 4.7 ns per 0.15 V of signal | COL coupled 0.17 fF to Y, so Y moves with the signal, but the AC measure of Cr/Cc read X alone | Cr/Cc read on X - Y |
| delay 200 to 222 ns | D2 carries some 11 fF of wiring, 0.57 fF of it to N2 (Miller) | tail 1.0 to 1.7 uA and the pair at gm/ID 10 (narrower, less junction on D1 and D2); delay now 179 to 195 ns, current 2.70 to 2.92 uA |

The X switch is 0.65 um wide against SY's 0.5 um.

- On the schematic that puts the offset at +5.7 mV (cmp_predicted at ae6be65). The schematic
  alone misses offset_mc by design; signoff judges the extracted cell, which gives +0.66 to
  +1.53 mV over 40 samples.
- The offset is steep in that width. On the extracted cell, 0.63 um gave +0.10 mV and 0.645 um
  gave +1.06 mV.
- At +0.10 mV the no-signal run decided 119 ns before the ramp at sf_wcs_hi.
- A redraw that moves D2 or AZ by a few tenths of a fF needs the width found again.

## Delay spread

delay_spread is open in signoff/pending at 19.5 to 31.2 ns against 8 ns (signoff run at de1fef8).

- Every signal from 0.15 to 0.6 V decides within 0.4 ns of the others. Only the no-signal run is
  early, by 19 to 31 ns.
- On the schematic the whole spread is 0.6 to 0.9 ns.

**Probes of the extracted netlist at tt** (the signoff sim's deck with v(xdut.*) written; the design with the tail at 1.5 uA and C6 for a 15 % step, before C6 grew):

- Before the ramp, the no-signal run has the second stage in its linear range (N2 2.46 V, G6
  2.229 V). Every other run starts with N2 held at VDD, and G6 has risen to 2.257 V through its
  0.71 fF to N2.
- At the same D2 on the way to the decision, the signal runs need 0.8 mV more on X - Y.
- So the difference comes from the second stage's state before the ramp and from the wiring that
  couples D2 and G6 to N2, not from the first stage.

**Tried** (study decks on the extracted netlist, tt):

| change | spread at tt | effect on the delay |
|---|---|---|
| none (C6 for a 15 % step) | 37 ns | |
| C6 five times larger | 18.9 ns | +8 ns |
| D2's wiring halved | 2.5 ns | a longer delay: the halved AZ coupling raised the offset |
| a 1.8 fF kick from AZ onto G6, which puts stage 2's trip above D2's AZ level so that N2 starts at VDD in every run | 13 ns | past 200 ns |
| C6 for a 5 % step (kept) | 23.4 ns (19.5 to 31.2 over the corners) | |

**Not tried:** a compact D2, with M5 beside the first stage instead of three rows below it. That
cuts D2's wiring and its coupling to N2.

## Crossings

`signoff sim signoff/crossings-comparator.toml cmp_tran` over 26 crossings: every process against
both cap corners at both supplies at 27 C, and the temperature ends (slow and cold, fast and hot at
the low supply, typical at -40 and 125 C), at 8878b99. docs/crossings-comparator.md gives every
value:

- delay misses at 125 C (209.0 ns at x_tt_hot, 202.7 ns at x_ss_hot_lo);
- current comes to 2.997 uA at x_ff_cold_hi;
- delay_spread misses everywhere, as at the corners.

docs/misses.md lists them.
