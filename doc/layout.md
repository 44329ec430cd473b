# Layout of the core

The resonator and the Q cell are drawn by short Magic Tcl scripts, `layout/resonator.tcl`
and `layout/qcell.tcl`, on the procedures in `layout/draw.tcl`. `make layout` runs each
script in a folder of its own under `build/gds`, writes `build/gds/<cell>.gds` and adds
the EXTBlock layer (and nSD over rhigh) that Magic leaves out of its GDS. No GDS is
committed. `make layout-png` renders the plots in this folder with KLayout.

Every row of `signoff/narrow_gyre.toml` simulates the drawn cells as Magic extracts them
(capacitance only), through their `layout` keys. The other blocks stay schematic, and
their wire loads stay estimated. Each drawn cell also has a configuration of kind analog
of its own (`signoff/resonator.toml`, `signoff/qcell.toml`) with DRC in the kit's KLayout
deck, LVS by Magic and netgen, extraction and one row on that cell alone.

## Drawing style

- Matched pairs are rows of two-finger islands (source, drain, source) interleaved
  A B B A, with a dummy island at each end whose terminals are tied to the row's supply.
  A row's substrate or well taps sit beside the dummies.
- Sources and drains reach horizontal buses on metal2 and metal3 over the diffusion.
  Gates reach a metal2 bus above or below the row. In each row the plus net lies below
  and the minus net above the shared net, so X and Y of the same side face each other
  and both sides load alike.
- Every bus ends on a vertical metal4 trunk at the right of the cell, one trunk a net.
  Ports are labelled on the trunks.
- MIM capacitors are the kit's cap_cmim. A differential capacitor is split into two
  halves with their plates swapped, so that the bottom plate's capacitance to the
  substrate loads both sides alike. The top plate comes down through TopVia1 beside the
  capacitor.
- rppd resistors are straight segments of the kit's generator in series, joined at
  alternate ends by metal2, with each pair placed side by side.

## Resonator

![Resonator layout](layout_resonator.png)

The resonator is three rows: M1+/M1- (2 um fingers), M2+/M2- (4 um fingers, which leave
room for four buses over the diffusion) and the PMOS Ib sources (3.75 um fingers, 16 a
side), with the split CX at the right. `signoff run signoff/resonator.toml` passes DRC,
LVS, extraction and its row (bare tank resonance at 0.3 mA a side: 3.73 GHz at ss_hot,
4.99 GHz at ff_cold, against at least 3.5 GHz).

The extracted wiring gives each side of X about 14 fF to ground and 9 fF to the other
side, and each side of Y about 21 fF to ground and 12 fF to X of the same side. The
schematic's estimates were 3 fF at X and 2 fF at Y. See the note below for what this did
to the tuning range.

### Tuning range after extraction

With the first drawn resonator, which kept the schematic's 5 um CY capacitor, the top f0
code fell from 2.73 to 2.48 GHz at ss_hot (`signoff sim ... range --corner ss_hot`,
extracted resonator, the other blocks schematic), under the 2.7 GHz row. The cause was Y:
its capacitance is mostly M1's gate and M2's drain, and the rows' wiring added about 30
fF a side to it, where the schematic had assumed 2 fF. The fix was to drop the CY
capacitor, whose place the wiring now takes. The same run then read 2.97 GHz, and the
noise figure at tt was unchanged (14.4 dB in both runs). Y's capacitance is now set by
the drawn rows, so a change of the resonator's sizes must be checked on the extraction.
