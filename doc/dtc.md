# Digital-to-time converter

The DTC delays the rising edge of the divider output `div` to `fb` by a fixed base delay plus code times one LSB, where the code is the accumulator residue and one LSB is Tvco/256. The full scale (255 LSB) is set by the gain code, which trims the current that starves every delay cell. It is one xschem leaf, `cells/dtc.sch`, of kit transistors and cap_mim_m3_1 capacitors.

## Ports

| Port | Direction | Function |
|---|---|---|
| div | in | divider output, one rising edge per reference period |
| code0..code7 | in | residue, code0 is the LSB; must be static from 2 ns after fb rises until the next div edge |
| gain0..gain8 | in | gain DAC code; a higher code gives a longer full scale |
| ibias | in | 10 uA sourced into the pin by the bias block, into the DAC's diode side (about 0.5 V) |
| fb | out | delayed edge, high for about 1.45 ns; drives the PFD and the fb-domain clock |
| vdd, vss | supply | |

## Delay chain

The chain has nine identical current-starved cells. Each cell is a pMOS starving source (40 x 1/0.15 um) in series with a pMOS fire switch that charges its node `x` from 0 V. The node `x` carries a fixed load of eight 1 x 1 um MIM units and the code loads, each a MIM unit behind its own 0.84/0.15 um nMOS switch. A small low-threshold inverter watches `x`, and two more inverters sharpen the edge that starts the next cell. The delay of a cell is therefore close to the charge on `x` at the trip point divided by the starving current, and each unit capacitor adds the same delay in every cell.

| Cell | Code load (units) |
|---|---|
| fine | code0..code4 as 1, 2, 4, 8, 16, plus one off switch so its junctions match the others |
| c5 | code5, 32 |
| c6a, c6b | code6, 32 each |
| c7a..c7d | code7, 32 each |
| dum | none, 32-unit off switch |

The cells fire in the order c7a c6a c7b fine c5 c7c c6b c7d dum. Every cell that fires moves the shared starving bias by about 1 mV, so a cell's current depends slightly on its place in the chain. The common-centroid order puts the cells of each bit around the middle of the chain, and the dummy cell gives the last coded cell the same load as the others. Three inverters follow each ramp because with one, a loaded cell slowed the start of the next cell and the bits were no longer additive (doc/failures has the cases met).

## Start and clear

A rising edge of `div` makes a short pulse (three long-channel inverters and a NAND) that sets a NAND latch. While the latch is reset, a clear signal holds every `x` at ground through a 2 um nMOS in each cell. Setting the latch releases the clear through one inverter and starts the first cell through three, so the clear lets go first, and the chain then runs to the end whatever the width of the `div` pulse. Three inverters after `fb` reset the latch, which clears every cell at once and holds them cleared until the next `div` edge. A code that changes 2 to 8 ns after `fb` rises therefore switches capacitors that are held at ground.

## Gain DAC

The DAC sets the ratio of one current mirror. Its nMOS units (0.42/3 um) share the gate node `ibias`, which takes the 10 uA from the bias block. 230 units are always diode-connected, 230 always feed the output, and gain bit b moves a group of 2^b units from the output side (bit low) to the diode side (bit high). The output current is

    Iout = 10 uA x (230 + 511 - g) / (230 + g)

so the full scale, close to 1/Iout, follows (230 + g)/(741 - g). This curve is close to exponential, so a step of one code changes the full scale by 0.33 to 0.41% over the whole range at tt. Every step of the code moves a net one unit from the output side to the diode side, so with matched units the DAC is monotonic. The steering switches are sized per unit so every group sees the same drop. Iout feeds a pMOS diode (0.8/0.15 um) that sets `vbp` for the nine starving sources (1:50), and `vbp` is held by 1.6 pF of MIM to vdd against the kick of each firing cell.

## Results

Schematic with junction areas, no wire load inside the cell. The bench drives `div` through 50 ohm and a kit inv_4, code and gain through kit inv_1 cells, takes ibias from the `bias` cell, and loads `fb` with 10 fF of MIM and two kit inv_2 inputs.

| Figure | tt | ss | ff |
|---|---|---|---|
| full scale at gain 0 (ns) | 0.849 | 0.932 | 0.780 |
| full scale at gain 511 (ns) | 5.57 | 5.65 | 4.72 |
| gain range | 6.56 | 6.06 | 6.06 |
| gain DAC monotonic at the checked codes | yes | yes | yes |
| one-code step at the checked carries (%) | 0.33 to 0.39 | 0.27 to 0.42 | 0.24 to 0.42 |
| gain code for 1.25 ns / 2.5 ns | 96 / not run | 93 / 295 | 118 / 328 |
| LSB at the 1.25 ns preset (ps) | 4.890 | 4.901 | 4.890 |
| INL, endpoint (LSB) | +0.49 (code 128) | +0.31 (12 codes) | +0.43 (12 codes) |
| DNL (LSB) | +0.64 (127 to 128) | not run | not run |
| settling after a 255-code jump (ps) | 0.70 | not run | not run |
| base delay at the preset (ns) | 2.26 | 2.74 | 1.97 |
| power at 50 MHz, DTC supply (mW) | 0.73 | 0.89 | 0.44 |
| fb rise / fall, 10 to 90% (ps) | 109 / 71 | not run | not run |
| starved ramp at the trip point (V/ns) | 4.0 to 16.6 | not run | not run |

At tt the whole bench ran, with all 256 codes. At ss and ff the gain codes above, both presets and twelve codes (0, 1, 2, 31, 32, 63, 64, 127, 128, 191, 192, 255) were run, so their INL is over those codes only. The power does not include the 10 uA that the bias block sources into `ibias`.

The bench takes 25 minutes of CPU at tt on one thread, about 21 of them in the 260-period code sweep. This is over the 10 minutes aimed at. `gain_preset` alone takes 105 s at tt.

## Bench

`python3 benches/dtc.py` runs under signoff or with the SIGNOFF variables set. It measures the full scale at gain codes 0, 128, 256, 384 and 511 and on both sides of every carry into bits 6 to 8, each from its own operating point (benches/dtc_gain.sp). It then finds the gain code closest to a 1.25 ns full scale and steps the code from 0 to 255, one code per 50 MHz period, followed by jumps 255 to 0 to 255 to 0 that show the delay settles within one period (benches/dtc.sp). It prints `delay_ps_codeN` relative to code 0, `inl_lsb`, `dnl_lsb`, `lsb_ps`, `fullscale_ps_gain0`, `fullscale_ps_gain511`, `gain_range`, `gain_monotonic`, the power and the edge rates, and exits non-zero when the gain range is below 5.2, the DAC is not monotonic, the full scale cannot reach 1.25 and 2.5 ns, the INL exceeds 1 LSB, the delay steps backwards, a period holds a second fb edge or the power exceeds 1 mW.

The decks run with trtol=1 and reltol=3e-4, which keeps the delays of codes 0 to 8 within 0.4 ps of a run at reltol=1e-4. `venfracsynth.dtc.gain_preset` serves the loop bench with the same gain search at any Tvco.

## Limits

The DAC is monotonic in the nominal schematic only. Its units are 0.42/3 um in weak inversion, and an estimate from that area puts the spread of the MSB carry step at a few units against a nominal step of one, so under mismatch the carry can step backwards. No mismatch run has been made. The power at ss (0.89 mW) leaves little of the 1 mW budget. Random jitter has not been estimated, and the bench reports the ramp rates for that estimate. All figures are from the schematic.
