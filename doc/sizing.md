# Sizing and proving a block

The sizer turns a block's targets and the gm/ID tables into a netlist of kit devices, predicts every small-signal figure of that netlist from the tables, and proves the prediction in batch ngspice. This guide covers the first two blocks on both kits, the Miller two-stage amplifier and, in the section "Folded-cascode OTA", the folded-cascode OTA.

## The design

The Miller amplifier has an NMOS input pair with a PMOS mirror load, a PMOS common-source second stage with an NMOS current sink, and an NMOS bias diode that sets the tail and the sink from one bias current. Cc and its nulling resistor Rz run from the first stage's output N2 to OUT. Cc is the kit's MIM capacitor and Rz a kit poly resistor, so a proof sees their parasitics and corners.

| port | direction | meaning |
|---|---|---|
| `INP` | input | non-inverting input, the gate of M2 |
| `INN` | input | inverting input, the gate of M1 on the mirror's diode side |
| `OUT` | output | the second stage's drain |
| `VDD`, `VSS` | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| `IBIAS` | input | takes the bias current into the NMOS diode M8 |

| kit | pair and sinks | load and second stage | Cc | Rz |
|---|---|---|---|---|
| SKY130 | `nfet_01v8` | `pfet_01v8` | `sky130_fd_pr__cap_mim_m3_1` | a poly resistor body of section "Parts" |
| SG13G2 | `sg13_lv_nmos` | `sg13_lv_pmos` | `cap_cmim` | a poly resistor body of section "Parts" |

One template, `templates/miller.spice.j2`, renders the cell for both kits into `cells/sky130/miller.spice` and `cells/sg13g2/miller.spice`. Every transistor is drawn in units of the tables' width, 5 µm, so that the device that the table describes is the device in the netlist.

## Sizing a block

You describe one instance of a block in a block file, `blocks/miller_<kit>.toml`.

| key | meaning |
|---|---|
| `block`, `kit` | `"miller"` and the kit |
| `targets.vdd` | the supply, which must be the kit's nominal supply |
| `targets.cl_pf`, `targets.gbw_mhz`, `targets.pm_deg`, `targets.gain_db` | the load and the least GBW, phase margin and DC gain of the unity-gain buffer |
| `targets.cm` | the input common mode, as a fraction of the supply |
| `targets.headroom_mv` | the room that every transistor needs beyond its VDSAT |
| `devices.pair`, `devices.load` | the kit's NMOS and PMOS device keys |
| `prove.corners` | the corners to size for and to prove |
| `bounds` | the largest prediction errors that still prove a sizing, no looser than GBW 5%, PM 3°, gain 2 dB and gm and gds 5% |

The two block files hold CL 2 pF, GBW 10 MHz, PM 60° and gain 60 dB at 1.8 V with the input at 0.6 of the supply on SKY130, and CL 1 pF, GBW 20 MHz, PM 60° and gain 50 dB at 1.2 V with the input at 0.7 of the supply on SG13G2. The common mode sits above mid-supply, because the NMOS pair's VGS and the PMOS diode's VSG leave the tail no room at mid-supply at the slow corner and the lowest supply.

You size and prove one block in one command. It prints its progress as the search and the runs finish.

    wingspan size miller --targets blocks/miller_sky130.toml
    wingspan size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 60 --cm 0.6 --out build/sizing/mine
    wingspan size folded-cascode --targets blocks/folded_cascode_sg13g2.toml

The folded cascode takes the same options as the Miller amplifier. Its files are named `folded_cascode` where the Miller amplifier's are named `miller`.

| option | meaning |
|---|---|
| `--targets FILE` | a block file; the options below override its targets |
| `--kit`, `--cl`, `--gbw`, `--pm`, `--gain`, `--cm` | targets in SPICE notation, such as `2p` and `10meg`; without a block file the sizer sizes for every corner of the locked limits, which leaves out the headroom corners (guide "gm/ID tables") |
| `--out DIR` | the folder for `miller.spice`, `sizing.toml`, `record.csv` and the runs (default `build/sizing/miller_<kit>`) |
| `--corner C`, `--every-corner` | the corners to prove (default `tt`); each must be a corner of the kit and of the block file |
| `--cell FILE` | a committed netlist that must equal the sizing's, apart from its first line |
| `--report` | also write `reports/sizing/miller_<kit>.csv`, and `miller_<kit>_corners.csv` when more than one corner runs |
| `--no-prove` | size and write the netlist only |

Every value must be a positive number with at most one SPICE suffix (`f`, `p`, `n`, `u`, `m`, `k`, `meg`, `g`, `t`), so `2x` and `2pf` are refused, although SPICE itself would read them as 2 and 2p. As in SPICE, `m` is milli and `meg` is mega. Join a value that starts with a minus sign to its option, as in `--cl=-2p`, so that it reaches the check rather than being taken for an option. The command checks every value, the kit and the corners before it searches, and a refusal names the option and the value:

    size: --cl '2x' has the unknown suffix 'x'; the suffixes are f, p, n, u, m, k, meg, g, t
    size: --cl '-2p' is not a positive number
    size: --kit 'nokit': no kit 'nokit'; the kits are sky130, sg13g2
    size: --corner 'nocorner': kit sky130 has no such corner; it has tt, ss_hot, ss_cold, ff_hot, ff_cold, sf, fs, slow_1v62, sf_1v62, fs_1v62

The Make targets run the block files.

| target | what it does |
|---|---|
| `make netlist` | sizes each kit's block files and writes `cells/<kit>/miller.spice` and `cells/<kit>/folded_cascode.spice` |
| `make prove` | for both blocks and kits, sizes, checks the committed netlist, runs every corner of the block file and the step and swing benches at `tt`, writes `reports/sizing/` and draws the loop gain of every corner into `build/plots/<block>_<kit>_loop.png` |
| `make prove-tt` | the same at `tt` only, into `build/sizing/`; CI runs this |
| `make bench-sizing` | times one sizing and its `tt` loop proof for each block and kit and writes `reports/sizing/benchmark.md` |

## How the sizer works

The sizer judges every candidate at every corner of the block file and keeps the candidate with the least current that meets every aim at every corner. An aim is a target plus its prediction bound (GBW 5% above the target, PM 3° and gain 2 dB above), so a sizing whose predictions hold inside their bounds meets its targets in simulation.

The sizer picks gm/ID and L for three roles, the pair, the load and second stage, and the sinks, from a grid of choices. L takes the values 0.5, 1, 2 and 4 µm. On SKY130 each is a grid value of the tables. On SG13G2 they fall between the tables' L values and are interpolated in log L (guide "gm/ID tables"). For every choice it reads from the tables each device's gate and saturation voltages at every corner of the block file, and drops the choices whose stacks do not fit at some corner. It also drops the choices whose intrinsic gain at `tt` falls more than 1 dB under the gain aim.

For each remaining choice it searches Cc as a share of CL and Rz between the zero at infinity, 1/gm6, and the zero on the second pole. For each it bisects the second-stage current for the least one that passes. At each step it sets the first-stage current so that the GBW meets its aim at the corner that bound the GBW last, and then judges the candidate at every corner. Every device is counted in whole units at each step, so a small current runs one unit at a higher gm/ID instead of a device narrower than the table's. It screens every choice at two Cc shares, 0.2 and 0.4 of CL, and searches the whole Cc and Rz grid on the six cheapest. When none of those six gives a sizing that the full prediction passes, it goes on with the next six, down the whole screened list. The search may spend 28000 predictions, checked before each group of six, so it may pass the budget by one group. The SKY130 block file's sizing spent 21629 predictions in 22.9 s, about 1 ms each with the screening, on the working tree on top of commit e7b5ecd with the changes that became commit 1a3987a, so 28000 predictions come to about 30 s, the plan's budget for a sizing. A search that spends them fails with its own message, because it has neither met the targets nor ruled them out, and is not a refusal.

Each prediction takes under a millisecond, but a sizing judges thousands of candidates. The search therefore predicts a candidate first at the corner that bound the last candidate, and at the other corners only while it passes, and stops at its first miss. `wingspan.sizing.search` holds this search apart from the Miller amplifier. It takes candidates, a prediction at one corner and the aims, so that the folded-cascode and lead sizers can use it with their own candidates. The table below gives the counts from the `make prove` run of the results below. "Before judging" counts the predictions that set the first-stage current.

| kit | candidates judged | predictions in judging | predictions at every corner | predictions before judging |
|---|---|---|---|---|
| SKY130 | 2212 | 11184 | 17696 | 6176 |
| SG13G2 | 1583 | 5054 | 12664 | 6395 |

The search predicts each corner from per-ampere curves of each device at that corner's bias, which is quick but leaves out how the operating point settles. The least-current candidate of each choice, Cc and zero is then drawn in whole units and judged again with the full prediction, and the least current that passes wins. The quick estimate was seen to miss the full prediction by up to 0.7% in GBW and 1.4 dB in gain at the lowest supply. If the full prediction refuses every candidate, the sizer searches again with the estimate aiming 1.5% past the GBW aim, 1° past the PM aim and 1 dB past the gain aim.

A candidate that needs a part the kit cannot make is dropped, and the search goes on. Section "Parts" says which values the kit makes.

The predicted figures come from a small-signal network of the whole amplifier. Each transistor brings gm, gds, gmb and its full capacitance matrix from the tables, including the terms that are not reciprocal (cdg is not cgd), the overlap capacitances and the junctions. Cc, Rz and Rz's capacitance to its body come from one ngspice run a kit and corner that measures the kit's capacitor and resistor (`wingspan.sizing.passives`).

When no candidate meets every aim, the sizer refuses the targets. The message first names what bound the nearest candidate: the aim it missed, the corner and the shortfall, for example `the nearest candidate misses gain 87.18 dB against the aim of 88 dB at tt, 0.823 dB short`. A miss is measured in the GBW's percent of its aim over 5, the PM's degrees over 3, or the gain's decibels, and the least one is named. The full prediction's misses come first, and the estimate's are named, with the words "in the estimate", only when no candidate reached the full prediction. When the kit could make no candidate's Cc or Rz, the message names that part instead. The sizer then reports the best figure of the target out of reach with the other targets held. It lowers the GBW aim in halves until a search succeeds and then bisects four times between the last aim met and the one above it. It reports the least GBW over the corners of the sizing that met the highest aim. It gives up the gain instead when no choice reaches the gain aim at `tt`, or when no GBW down to 1/256 of the aim can be met. Such a search screens every choice again and keeps three for the Cc and Rz grid, so it may report a little less than the best that the full grid would reach. A step of either back-off that finds every candidate needing a part the kit cannot make stops it, because a lower aim does not change the Cc and Rz that the candidates need.

## Parts

The sizer draws Cc and Rz from the kit's own bodies, and `wingspan.sizing.passives` chooses the body, its drawn size and how many units it repeats. Each body is one drawn form of a device: the MIM capacitor as a square plate, and each poly resistor at one width.

| kit | body | model | drawn size (µm) | sets a bias current |
|---|---|---|---|---|
| SKY130 | `cap_mim_m3_1` | `sky130_fd_pr__cap_mim_m3_1` | side 4 to 30 | |
| SKY130 | `res_high_po_0p35` to `res_high_po_5p73` | `sky130_fd_pr__res_high_po_<width>`, 0.35 to 5.73 µm wide | length 0.5 to 100 | yes |
| SKY130 | `res_generic_po_0p33` to `res_generic_po_5` | `sky130_fd_pr__res_generic_po`, 0.33 to 5 µm wide | length 0.5 to 100 | yes |
| SKY130 | `res_xhigh_po_0p35` to `res_xhigh_po_5p73` | `sky130_fd_pr__res_xhigh_po_<width>`, 0.35 to 5.73 µm wide | length 0.5 to 100 | no |
| SG13G2 | `cap_cmim` | `cap_cmim` | side 4 to 70 | |
| SG13G2 | `rppd_0p5` to `rppd_5` | `rppd`, 0.5 to 5 µm wide | length 0.5 to 100 | yes |
| SG13G2 | `rhigh_0p5` to `rhigh_5` | `rhigh`, 0.5 to 5 µm wide | length 0.5 to 100 | yes |
| SG13G2 | `rsil_0p5` to `rsil_5` | `rsil`, 0.5 to 5 µm wide | length 0.5 to 100 | yes |

One ngspice run a kit and corner measures two sizes of every body and fits a capacitance per area and per perimeter, or a resistance per length with a fixed head term and the resistor's capacitance to its body terminal. The run's result is cached in `build/passives/` until the deck or the models change.

For a value, the chooser tries arrangements of up to 16 units, fewest units first. A single unit comes before strings in series or plates in parallel. Within one arrangement it tries the bodies in the order of the table, so an Rz that one `res_high_po_0p35` piece makes is drawn as before. Each unit's size is rounded to 0.01 µm, and the drawn bodies of the part may take at most the block's part area, 40000 µm² unless the block file sets `targets.part_area_um2`. Repeated units are written as separate instances, `XCC_1` and `XCC_2` for plates in parallel and `XRZ_1_1` to `XRZ_1_3` for a string of three, with the string's inner nets `RZ_1` and `RZ_2`. A value that no arrangement makes is refused with the part, the value and the nearest value that the kit makes, for example, as `tests/test_passives.py` prints it at commit 1a3987a:

    Cc of 100 pF cannot be made from any capacitor body of sky130 in up to 16 units inside 40000 um^2; the nearest that can be made is 29.09 pF

A resistor that sets a bias current is chosen by its spread over the corners instead, the least ratio of its largest to its least value, and never from a body marked "no" above. ngspice 45 applies no temperature coefficient to `res_xhigh_po`, so its simulated value would hide the spread that the chip shows. `wingspan passives` records each resistor body's simulated value at -40, 27 and 125 °C beside the change that its model card's tc1 and tc2 give, in `reports/passives/<kit>_temperature.csv`. In that record, written by `wingspan passives` on the passives changes over commit e7b5ecd, every SKY130 `res_xhigh_po` width changes by under 0.06% from 27 to 125 °C, against -21.6% by its card, and each width is a listed miss in `signoff/pending`. Every other body follows its card within 0.15 percentage points.

## How a sizing is proved

`wingspan.prove` writes a deck a corner from the kit's models at that corner, passives included, the cell, a subcircuit `dut` that feeds the cell its bias current from VDD, and `benches/buffer_loop.spice` (bench guide, section "Decks of the amplifier benches"). The bench ties the cell as a unity-gain buffer and breaks the loop between OUT and INN with Tian's double-injection probe (`benches/tian_probe.spice`), which another bench can include. It prints `gain_db`, `ugf_mhz`, `pm_deg` and `iq_ua`, and writes the loop gain to `loop.txt`. A second control block prints gm, gds and drain current of every device and the voltage of every net. One ngspice run a corner, one run at a time a worker.

The record has a row a figure and a row a device quantity.

| column | meaning |
|---|---|
| `figure`, `unit` | `gbw`, `pm`, `gain`, `iq`, the poles and zero, slew, swing, Cc, Rz, bias current, and `M<n>.gm`, `.gds`, `.id`, `.vgs`, `.vds` for every device |
| `predicted`, `simulated` | the sizer's figure and the simulation's |
| `error` | percent for GBW, Iq, gm, gds and current, degrees for PM, dB for gain and mV for voltages |
| `bound`, `target` | the block file's bound and target, where the figure has one |
| `verdict` | `pass` inside the bound and at or above the target, `miss` otherwise, `recorded` for a figure with neither |
| `square_law`, `square_law_error` | the square-law prediction of gm and VGS for the same device and current |

A negative `zero` lies in the left half-plane. `gbw_hand` is gm1 / (2 pi Cc) from the sizing's own numbers.

A sizing is proved when every row passes. A row that misses fails the command unless `signoff/pending` lists it as `miss:sizing:<block>_<kit>:<corner>:<figure>`.

Two tests check the proof itself. One runs `benches/buffer_loop_lc.spice` on each committed cell of both blocks at `tt`, which closes the loop through a large inductor and injects through a large capacitor, and holds both loop gains within 0.5 dB and 1° at the unity-gain frequency and a tenth of it. The LC break leaves INN's gate off OUT, so for the folded cascode, whose pair is wide, the test first takes out the share of loop gain that the gate's capacitance costs where the output's capacitance sets the gain (1.7 dB on SG13G2, as the test printed in its run on the working tree on top of commit ceb99e1). The other compares the predicted GBW with gm1 / (2 pi Cc) from the report, tightly enough to catch a factor of 2.

### Step and swing

At `tt` the proof also runs `benches/step.spice` and `benches/swing.spice` on the same cell (bench guide, sections "step" and "swing") and records the slew of each edge and the output's reach toward each rail beside the prediction, with bounds of 15% for the slew (the worse edge) and 50 mV for each reach. The rising and falling slews are recorded without a bound.

The sizer predicts the reach by the bench's rule. It holds the output devices at their currents, moves OUT from rail to rail in the tables, reads the DC gain at each level from the devices' gm and gds, and finds where the gain falls 6 dB under its peak on each side. The Miller amplifier's slew is I5 / Cc rising and the lesser of I5 / Cc and I7 / (Cc + CL) falling. The folded cascode's is the lesser of the tail and the folding-source current over the output's capacitance, on each edge.

These figures come from `make prove` on the working tree on top of commit ddd7191, before its changes were committed.

| block | kit | slew rising, predicted / simulated (V/µs) | slew falling, predicted / simulated (V/µs) | reach from VSS, predicted / simulated (mV) | reach from VDD, predicted / simulated (mV) |
|---|---|---|---|---|---|
| Miller | SKY130 | 8.99 / 9.66 | 3.89 / 3.04 | 203 / 200 | 219 / 222 |
| Miller | SG13G2 | 22.65 / 23.14 | 10.49 / 8.20 | 180 / 168 | 190 / 194 |
| folded cascode | SKY130 | 17.24 / 18.06 | 17.24 / 17.01 | 474 / 473 | 471 / 469 |
| folded cascode | SG13G2 | 51.45 / 53.79 | 51.45 / 48.97 | 410 / 396 | 401 / 395 |

Every reach lies within 15 mV of its prediction. The Miller amplifier's falling edge is 22% slower than I7 / (Cc + CL) on both kits, past the 15% bound, and stays in `signoff/pending` as a listed miss. On that edge M6 must turn off before M7's current reaches the load, and N2 rises to cut M6 only as fast as the first stage charges it, which the prediction leaves out. The rising edges agree within 7%.

## Results

These figures come from `make prove` on the working tree on top of commit 48f7719, before its changes were committed, in `reports/sizing/`.

| kit | M1, M2 | M3, M4 | M6 | M5, M7, M8 | Cc | Rz | bias current | Iq |
|---|---|---|---|---|---|---|---|---|
| SKY130 | 1 × 5/1 | 1 × 5/0.5 | 5 × 5/0.5 | 2, 5, 1 × 5/4 | 0.400 pF | 41.4 kΩ | 1.83 µA | 14.8 µA |
| SG13G2 | 1 × 5/0.5 | 1 × 5/0.5 | 3 × 5/0.5 | 2, 3, 1 × 5/4 | 0.400 pF | 17.8 kΩ | 4.32 µA | 28.1 µA |

Sizes are units × W/L in µm, and Iq is simulated at `tt`. Both sizings put the left-half-plane zero near the second pole (SKY130 zero at 11.5 MHz and second pole at 9.7 MHz, SG13G2 at 30.3 and 26.7 MHz), which holds the phase margin with the least second-stage current. The sizings of the earlier sizer, which sized at `tt` and raised its aims there, drew 17.8 µA on SKY130 and 28.6 µA on SG13G2 for the same block files.

Predicted beside simulated at every corner, SKY130:

| corner | GBW predicted (MHz) | GBW simulated (MHz) | PM predicted (°) | PM simulated (°) | gain predicted (dB) | gain simulated (dB) | Iq (µA) | largest gm error (%) | largest gds error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 14.03 | 14.04 | 74.1 | 74.1 | 76.9 | 76.9 | 14.8 | 0.02 | 0.03 |
| ss_hot | 10.73 | 10.74 | 78.6 | 78.7 | 76.4 | 76.4 | 14.7 | 0.01 | 0.04 |
| ss_cold | 20.02 | 20.06 | 76.5 | 76.5 | 77.5 | 77.5 | 14.7 | 0.09 | 0.05 |
| ff_hot | 10.60 | 10.61 | 65.3 | 65.4 | 75.4 | 75.4 | 14.8 | 0.01 | 0.02 |
| ff_cold | 17.40 | 17.42 | 70.1 | 70.2 | 76.5 | 76.5 | 14.8 | 0.06 | 0.04 |
| sf | 14.08 | 14.09 | 74.1 | 74.1 | 76.4 | 76.4 | 14.8 | 0.02 | 0.04 |
| fs | 13.96 | 13.98 | 74.1 | 74.1 | 77.1 | 77.1 | 14.7 | 0.04 | 0.05 |
| slow_1v62 | 19.59 | 19.63 | 76.9 | 76.9 | 76.1 | 76.0 | 14.6 | 0.06 | 0.26 |

SG13G2:

| corner | GBW predicted (MHz) | GBW simulated (MHz) | PM predicted (°) | PM simulated (°) | gain predicted (dB) | gain simulated (dB) | Iq (µA) | largest gm error (%) | largest gds error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 33.06 | 33.11 | 74.9 | 74.9 | 53.9 | 53.9 | 28.1 | 0.01 | 0.15 |
| ss_hot | 22.33 | 22.36 | 78.5 | 78.6 | 52.1 | 52.1 | 27.7 | 0.01 | 0.20 |
| ss_cold | 49.12 | 49.22 | 74.9 | 74.9 | 55.3 | 55.3 | 27.7 | 0.02 | 0.17 |
| ff_hot | 23.77 | 23.80 | 67.2 | 67.2 | 52.4 | 52.4 | 28.3 | 0.04 | 0.09 |
| ff_cold | 44.92 | 44.99 | 69.5 | 69.5 | 55.3 | 55.3 | 28.6 | 0.01 | 0.13 |
| sf | 33.03 | 33.08 | 74.8 | 74.8 | 54.3 | 54.3 | 27.9 | 0.01 | 0.15 |
| fs | 33.31 | 33.36 | 74.9 | 74.9 | 53.7 | 53.7 | 28.2 | 0.01 | 0.16 |
| slow_1v08 | 47.05 | 47.14 | 75.7 | 75.7 | 54.3 | 54.3 | 27.2 | 0.02 | 0.22 |

Every corner of both kits meets its targets in simulation, and no prediction error comes near its bound. The `tt` GBW stands well above the target, because the sizer sizes for the corners with the least GBW, `ff_hot` on SKY130 and `ss_hot` on SG13G2, where the ideal bias current meets lower mobility. The least phase margin is at `ff_hot` on both kits.

## Folded-cascode OTA

### Design

The folded cascode has an NMOS input pair on an NMOS tail. The pair's drains fold at X1 and X2 into PMOS current sources (M3, M4) and PMOS cascodes (M5, M6). Under them, NMOS cascodes (M7, M8) sit over a wide-swing NMOS mirror (M9, M10), whose gates take the diode side's drain Y1 above its cascode, and the mirror turns the output single ended at OUT. The load capacitance compensates the amplifier, so the cell holds no capacitor.

The cell takes one bias current into the NMOS diode MB1 and makes every other bias voltage from it with kit devices only. MB2 copies the current into the PMOS diode MB3, which sets VBP for the folding sources. Each cascode gate comes from a stack on a copy of the current: a diode copy of its cascode (MB6, MB8) over a device whose gate shares the diode's gate (MB5, MB9). That lower device runs in the triode region, and its size sets the room that the cascode leaves the folding source or the mirror below it. The summing stage of the lead amplifier needs the same folding branches and cascode stacks.

| port | direction | meaning |
|---|---|---|
| `INP` | input | non-inverting input, the gate of M1 on the mirror's diode side |
| `INN` | input | inverting input, the gate of M2 on the output side |
| `OUT` | output | the drains of the output cascodes M6 and M8 |
| `VDD`, `VSS` | supply | 1.8 V on SKY130, 1.2 V on SG13G2 |
| `IBIAS` | input | takes the bias current into the NMOS diode MB1 |

| devices | role | kit device |
|---|---|---|
| M0, MB1, MB2, MB4 | tail and bias sinks, one density | NMOS |
| M1, M2 | input pair | NMOS |
| M3, M4, MB3, MB7 | folding sources and their diode, one density | PMOS |
| M5, M6, MB6 | PMOS cascodes and their diode copy | PMOS |
| MB5 | the PMOS stack's lower device | PMOS |
| M7, M8, MB8 | NMOS cascodes and their diode copy | NMOS |
| M9, M10, MB9 | mirror and the NMOS stack's lower device | NMOS |

One template, `templates/folded_cascode.spice.j2`, renders `cells/sky130/folded_cascode.spice` and `cells/sg13g2/folded_cascode.spice`. The block files hold CL 5 pF, GBW 20 MHz, PM 65° and gain 65 dB at 1.8 V with the input at 0.6 of the supply on SKY130, and CL 2 pF, GBW 50 MHz, PM 65° and gain 50 dB at 1.2 V with the input at 0.55 of the supply on SG13G2. Both prove at every corner of their kit, the low-supply corner among them.

### How its sizer works

`wingspan.sizing.folded_cascode` uses the Miller sizer's small-signal network, its capacitance matrices and its per-corner search. It picks gm/ID and L for the pair, the folding sources, the cascodes (one gm/ID, and one L for each polarity) and the mirror, keeps the tail and bias sinks at gm/ID 12 and L 2 µm, and picks the room that each stack leaves over the VDSAT of the device under its cascode at `tt` (60, 80 or 100 mV), and the folding sources' current as 1 or 1.25 times the tail. At 1 the slew is the same on both edges. Above 1 neither cascode cuts off when one side takes the whole tail, at the cost of current and gain.

The sizer first drops every choice whose stacks do not fit at `tt`, at the low-supply corner and at the headroom corners `sf_1v62` and `fs_1v62` (`sf_1v08` and `fs_1v08` on SG13G2), which are `sf` and `fs` at -40 °C and the lowest supply, or whose intrinsic gain misses the gain aim by more than 1 dB at some corner. For the rest it finds the fewest tail units that meet the GBW aim at the corner that bound the GBW last and judges the candidate at every corner from per-ampere curves, the pair and the cascodes at the VDS that their neighbours leave them. This estimate reads the DC gain up to 2 dB high where a stack leaves its cascode less room at a hot corner than planned, so it passes candidates within 1.5 dB under the gain aim.

The estimate's candidates are then drawn, their stacks sized at `tt`, and judged by the full prediction, which solves the operating point of every device, the bias stacks included, at each corner and alone decides. It judges the eight cheapest and the eight of highest estimated gain first, and then the rest of the ranked list in rising current, the highest estimated gain first among equal currents. A candidate that misses only the GBW gets one more tail unit, up to three. Headroom is judged with the aims, corner by corner: the winner must keep every stack at the stack corners and, at `ff_hot`, leave each folding source and mirror device VDSAT plus 50 mV under its cascode's gate. The search may spend 96 full predictions. A full prediction took about 0.16 s on one core, and about 0.28 s at `ff_hot`, in the timings on the working tree on top of commit e7b5ecd with the changes that became commit 1a3987a, so the budget comes to 15 to 27 s. A search that spends them fails with its own message and is not a refusal. A check that fails names the stack, the corner and the shortfall in millivolts, for example `headroom: stack mirror M9 under the cascode gate VBNC at slow_1v08 is 8 mV short (room 226 mV, needs 234 mV)`.

The folding node's pole, gm6 over the capacitance at X2, and the mirror's pole at Y1 are recorded beside the figures. They are part of the network, which gives the phase margin.

### Results

These figures come from `make prove` on the working tree on top of commit ddd7191, before its changes were committed, in `reports/sizing/`.

| kit | M1, M2 | M3, M4 | M5, M6 | M7, M8 | M9, M10 | M0 | bias current | Iq |
|---|---|---|---|---|---|---|---|---|
| SKY130 | 17 × 5/0.75 | 48 × 5/2 | 50 × 5/1 | 13 × 5/2 | 2 × 5/1 | 12 × 5/2 | 8.13 µA | 227 µA |
| SG13G2 | 19 × 5/1 | 32 × 5/1 | 26 × 5/0.3 | 20 × 5/1 | 2 × 5/1 | 16 × 5/2 | 8.61 µA | 345 µA |

Sizes are units × W/L in µm, and Iq is simulated at `tt` with the bias current counted. Both sizings carry the folding sources at the tail current.

Predicted beside simulated at every corner, SKY130:

| corner | GBW predicted (MHz) | GBW simulated (MHz) | PM predicted (°) | PM simulated (°) | gain predicted (dB) | gain simulated (dB) | Iq (µA) | largest gm error (%) | largest gds error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 26.82 | 27.32 | 72.5 | 72.2 | 76.7 | 76.7 | 227.2 | 0.10 | 0.84 |
| ss_hot | 22.22 | 22.61 | 74.0 | 73.7 | 75.4 | 75.5 | 229.9 | 0.04 | 0.38 |
| ss_cold | 30.02 | 30.64 | 71.8 | 71.4 | 76.4 | 76.5 | 223.1 | 0.33 | 2.31 |
| ff_hot | 22.56 | 22.96 | 74.2 | 73.9 | 75.5 | 75.5 | 230.9 | 0.05 | 0.31 |
| ff_cold | 30.54 | 31.16 | 72.0 | 71.6 | 76.4 | 76.6 | 224.2 | 0.32 | 2.18 |
| sf | 26.91 | 27.41 | 72.2 | 71.9 | 76.6 | 76.6 | 226.7 | 0.09 | 0.68 |
| fs | 26.72 | 27.22 | 72.9 | 72.5 | 76.7 | 76.8 | 227.6 | 0.11 | 0.92 |
| slow_1v62 | 29.53 | 30.11 | 71.7 | 71.3 | 75.6 | 75.7 | 219.2 | 0.30 | 2.56 |

SG13G2:

| corner | GBW predicted (MHz) | GBW simulated (MHz) | PM predicted (°) | PM simulated (°) | gain predicted (dB) | gain simulated (dB) | Iq (µA) | largest gm error (%) | largest gds error (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 75.50 | 79.40 | 72.1 | 71.0 | 54.3 | 54.3 | 345.4 | 0.27 | 0.34 |
| ss_hot | 53.91 | 56.50 | 70.5 | 69.4 | 51.1 | 51.0 | 342.0 | 0.30 | 0.76 |
| ss_cold | 90.68 | 95.31 | 71.5 | 70.4 | 55.8 | 55.8 | 329.5 | 0.23 | 0.55 |
| ff_hot | 53.27 | 55.86 | 68.3 | 67.2 | 51.2 | 51.1 | 360.8 | 0.95 | 1.10 |
| ff_cold | 95.96 | 101.29 | 71.4 | 70.2 | 56.0 | 56.0 | 353.4 | 0.32 | 1.30 |
| sf | 74.78 | 78.57 | 72.5 | 71.4 | 54.2 | 54.2 | 345.7 | 0.24 | 0.84 |
| fs | 76.21 | 80.21 | 71.5 | 70.4 | 54.4 | 54.4 | 345.2 | 0.30 | 1.46 |
| slow_1v08 | 87.92 | 92.37 | 71.4 | 70.3 | 54.7 | 54.7 | 316.3 | 0.37 | 0.69 |

Every corner of both kits meets its targets in simulation. The GBW reads 1.3% to 5.3% above its prediction and the phase margin about 1° under it, both with the sign of a little capacitance that the network counts and the simulation does not see. At `ff_cold` on SG13G2 the GBW is 5.26% above the prediction, past the 5% bound, and stays in `signoff/pending` as a listed miss. The least gain on SG13G2 is 51.0 dB at `ss_hot`, 1 dB over the target.

The square law, set up as in the section "The square law beside the tables", would predict these gm values at `tt`, against gm from the tables, which the simulation holds within 1%:

| kit | device | gm, tables (µS) | gm, square law (µS) | square-law gm error (%) |
|---|---|---|---|---|
| SKY130 | M2 pair | 952 | 1556 | +64 |
| SKY130 | M4 folding source | 1048 | 1199 | +14 |
| SKY130 | M6 PMOS cascode | 740 | 1213 | +64 |
| SKY130 | M8 NMOS cascode | 748 | 820 | +10 |
| SKY130 | M10 mirror | 437 | 455 | +4 |
| SG13G2 | M2 pair | 1372 | 2048 | +50 |
| SG13G2 | M4 folding source | 1711 | 1890 | +11 |
| SG13G2 | M6 PMOS cascode | 1536 | 2284 | +49 |
| SG13G2 | M8 NMOS cascode | 1551 | 2270 | +47 |
| SG13G2 | M10 mirror | 676 | 718 | +6 |

The pair and the cascodes sit at gm/ID 16 to 20, where the square law overestimates gm by about half. A spreadsheet sizing would set the tail for a GBW a third to a half too high.

### Special cases

- The SG13G2 block file sets the gain bound to 1 dB and the stack margin to 25 mV, against 2 dB and 50 mV on SKY130. The sizer aims each target plus its bound at every corner. With 2 dB it aims for 52 dB, and the search found no candidate whose full prediction reached it at `ss_hot` and `ff_hot` together with PM 68° at 52.5 MHz into 2 pF. The best full predictions reached about 51.4 dB. With 50 mV of margin the candidates nearest the gain aim left the mirror M9 8 to 38 mV short at `slow_1v08`. The proof holds the tighter gain bound at every corner (largest error 0.1 dB), and the cascode gates keep their 50 mV at `ff_hot` on both kits.
- The triode device of each stack tracks the VDSAT of the device under its cascode only in part. At hot corners its VDS rises faster than that VDSAT and squeezes the cascode above, and at cold corners it falls. That is where the estimate reads the gain high.
- A stack whose lower device cannot reach its room within 25 mV at `tt`, with up to four times the bias current, L from its own device's L to 8 µm and up to 64 units, cannot be drawn, and the sizer goes on with the next candidate.
- The bias current is an ideal source in the bench, as for the Miller amplifier.

## The square law beside the tables

A team that sizes from square-law spreadsheets sees here what the spreadsheet would have predicted for the same devices at the same currents. Its constants come from each kit's `tt` table at L = 1 µm, half the supply and VSB = 0: the threshold and µCox from the tangent of sqrt(ID) against VGS at its steepest point, as a lab extracts them from a measured device (`wingspan.sizing.square_law`). The square law ignores body effect and channel-length modulation.

| kit | device | gm, tables (µS) | gm, square law (µS) | gm, simulated (µS) | square-law gm error (%) | VGS, tables (mV) | VGS, square law (mV) | VGS, simulated (mV) |
|---|---|---|---|---|---|---|---|---|
| SKY130 | M1 pair | 37.30 | 63.58 | 37.31 | +70 | 687 | 626 | 687 |
| SKY130 | M3 load | 28.66 | 47.99 | 28.67 | +67 | 993 | 1059 | 993 |
| SKY130 | M6 second stage | 147.8 | 244.5 | 147.8 | +65 | 997 | 1060 | 997 |
| SKY130 | M7 sink | 145.4 | 161.9 | 145.4 | +11 | 641 | 685 | 641 |
| SG13G2 | M1 pair | 98.34 | 170.2 | 98.33 | +73 | 344 | 280 | 344 |
| SG13G2 | M3 load | 67.85 | 82.26 | 67.84 | +21 | 449 | 445 | 449 |
| SG13G2 | M6 second stage | 212.5 | 256.5 | 212.5 | +21 | 455 | 450 | 455 |
| SG13G2 | M7 sink | 169.8 | 187.6 | 169.7 | +11 | 335 | 384 | 335 |

The square law overestimates gm most in moderate and weak inversion, where the pair sits (gm/ID 20 on SKY130 and 12 on SG13G2), by about 70%. A spreadsheet sizing would set Cc or the pair's current from that gm and miss the GBW by the same factor. The sinks, in strong inversion at L = 4 µm, come within 11%. The bias voltages of the square law are off by up to 64 mV, a large part of the headroom at 1.62 V.

## Targets out of reach

Command lines that an earlier sizer could not size are kept as test cases, and each is sized again by a test. The "before" column gives what the sizer of the named commit printed. The "after" column comes from `wingspan size ... --every-corner` on the working tree on top of commit 3c619c6, before its changes were committed as 2abebf2 and the commit after it, and from `tests/test_miller_cases.py` on the same tree.

| case | command line | before | after |
|---|---|---|---|
| Miller, 20 pF | `size miller --kit sky130 --cl 20p --gbw 2meg --pm 65 --gain 75 --cm 0.6` | refused at e7b5ecd: 642 candidates dropped for parts, and the message blamed the gain | sized and proved at every corner: Cc 3.0 pF as two plates of 27.24 µm, Rz 31.8 kΩ, Iq 27.0 µA at `tt`, least GBW 2.11 MHz and least PM 73.9° at `ff_hot` |
| folded cascode, 20 MHz | `size folded-cascode --targets blocks/folded_cascode_sg13g2.toml --gbw 20meg` | refused at e7b5ecd after 92 s: best GBW 13.15 MHz at `ss_hot` | sized and proved at every corner: Iq 151 µA at `tt` against 345 µA at the block file's 50 MHz, least GBW 22.3 MHz and least gain 52.6 dB at `ss_hot`, least PM 75.7° at `ff_hot` |
| `sky130_gain80` | `size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 80 --cm 0.6` | refused at 48f7719: best GBW 10.16 MHz at `ss_hot` | sized and proved at every corner: Rz 954 Ω in `res_high_po_0p69`, Iq 158 µA at `tt`, least GBW 10.9 MHz at `ss_hot`, least PM 65.4° at `ff_hot` |
| `sg13g2_gbw40` | `size miller --kit sg13g2 --cl 1p --gbw 40meg --pm 60 --gain 50 --cm 0.7` | sized at 48f7719 | sized and proved at every corner, as before |
| `sky130_gain86` | `size miller --kit sky130 --cl 2p --gbw 10meg --pm 60 --gain 86 --cm 0.6` | not tried | refused: the nearest candidate of the estimate misses gain 87.18 dB against the aim of 88 dB at `tt`; the best gain with GBW 10 MHz and PM 60° is 82.82 dB, at `slow_1v62` |

The Miller cases failed on parts. Cc of 0.2 or 0.4 times 20 pF needs a plate of 44 to 63 µm a side against the 30 µm of one SKY130 plate, and the 80 dB case's best Rz, 954 Ω, lies under the 963 Ω head of one `res_high_po_0p35` piece. Both now come from the bodies of section "Parts".

The folded cascode failed in its search. At 20 MHz, 454 candidates passed the estimate, but the full prediction judged only the first sixteen. Each of them missed the PM aim of 68° by 0.02° to 2.2° or a headroom stack by 1 to 42 mV, because the cheapest candidates sit right at the estimate's aims. The search now goes on down the whole ranked list, with headroom judged among the aims. A second fault showed on the way. The operating point of some low-current candidates did not settle at `ff_hot`, where the NMOS cascode M7 runs at about 50 mV in triode, and such a candidate was judged on nets that still moved by 34 mV. Its proof missed M7's gm by 23%. The iteration now halves its step whenever the change grows, which settles M7's current and gm within 0.3% of the simulation, and an operating point that still does not settle fails its candidate instead of giving figures.

The 20 pF Miller case's falling slew, 0.70 V/µs against 0.83 V/µs predicted, counts as the listed miss of the SKY130 Miller row `miss:sizing:miller_sky130:tt:slew`, because a listed miss is keyed by block, kit, corner and figure and not by the targets.

`tests/test_relaxed.py` sizes both Miller and folded-cascode cases above with their stricter partners in CI. `tests/test_miller_cases.py` sizes and proves `sky130_gain80` and `sg13g2_gbw40` at every corner, and simulates the sizing behind the best gain of `sky130_gain86` at every corner. Its least simulated gain must lie within the gain bound of the figure that the refusal names.

## Relaxed targets

A target that sizes must still size when it is relaxed: a lower GBW at the same load, a smaller load at the same GBW, a lower gain or a lower phase margin. The relaxed sizing must also take no more current than the strict one plus one grid step, because the strict sizing already meets the relaxed target. The grid step is the larger of 3% of the strict current, the Miller search's last bisection step, and one bias unit of the strict sizing, the folded-cascode search's step.

`tests/cases/relaxed/pairs.toml` holds 17 pairs, one of each kind for each block and kit, and one more Miller load pair on SKY130. You run them all with

    make relaxed

which sizes both sides of each pair without proof, one worker and folder a sizing under `build/relaxed/`, and writes `reports/sizing/relaxed.csv`. A pair that fails must be listed in `signoff/pending` as `miss:sizing:relaxed:<key>`, or the command fails. The run that wrote the committed report, `wingspan relaxed --jobs 6` on the working tree on top of commit 3c619c6, took 107 s on eight cores.

| block | kit | pairs | pass | fail |
|---|---|---|---|---|
| Miller | SKY130 | 5 | 5 | 0 |
| Miller | SG13G2 | 4 | 4 | 0 |
| folded cascode | SKY130 | 4 | 4 | 0 |
| folded cascode | SG13G2 | 4 | 3 | 1 |

The pair that fails is the SG13G2 folded cascode at 1 pF instead of the block file's 2 pF. The relaxed side is refused: its nearest candidate leaves the mirror M9 under 1 mV short of its stack room at `slow_1v08`, and the search estimates only the cheapest 600 of its 3618 screened choices. It is the listed miss `miss:sizing:relaxed:folded_cascode_sg13g2_load`. The SKY130 folded cascode at 60 dB takes one bias unit more than at 65 dB, which lies on the allowed current.

## Special cases

- A stack that does not fit at some corner of the block file fails the sizing with a message that names the stack, the corner and the shortfall, for example `headroom: stack tail M5 under the pair at slow_1v62 is 259 mV short (room -96 mV, needs 163 mV)` for the SKY130 block file with the input at 0.35 of the supply. The sizer reports the candidate that came closest to fitting.
- A target out of reach fails with what bound the nearest candidate and the best figure reached under the other targets. At `tt`, `ff_hot` and `slow_1v62` on SKY130, GBW 2000 MHz fails with `... the nearest candidate misses PM -44.37 deg against the aim of 63 deg at tt, 107 deg short in the estimate, and no candidate reached the full prediction; the best GBW with PM 60 deg and gain 60 dB at CL 2 pF is 101.4 MHz, at ff_hot`. Gain 140 dB at the same corners fails with `no choice comes within 1 dB of the gain aim of 142 dB at tt: the best intrinsic gain is 89.87 dB, 52.1 dB short; the best gain with GBW 10 MHz and PM 60 deg at CL 2 pF is 82.1 dB, at slow_1v62`. Both messages come from the sizer on the targets of `tests/test_miller.py`, the first on the working tree on top of commit 07c2f7a and the second on the working tree on top of commit 2abebf2.
- A kit that does not exist, such as `nokit`, a corner that the kit or the block file does not have, a missing or garbled block file, a value with an unknown suffix, a target that is not a positive number, and a bound looser than the plan's all fail before any search.
- Cc and Rz must be parts that the kit makes (section "Parts"). The search drops a candidate whose Cc or Rz no body makes and goes on with the others.
- The proof fails when ngspice fails, when a figure or a device value is not printed or not a number, when the loop gain file is missing or garbled, and when the committed netlist differs from the sizing.
- The Miller amplifier's falling slew misses its 15% bound on both kits (section "Step and swing"). The two rows are listed misses.
- The bias current is an ideal source in the bench and is the same at every corner. A real bias generator moves it with the corner, which this proof does not cover.
- `make bench-sizing` times one sizing and its `tt` proof, the step and swing runs included, and writes `reports/sizing/benchmark.md`, which names its run. The plan's budget is 30 s. At commit b8ff627, pinned to two cores, the Miller amplifier took 25.0 s on SKY130 and 24.5 s on SG13G2, and the folded cascode 20.1 s and 23.1 s. The same command at commit b3a863f, whose code is the same, read 25.9, 19.8, 18.4 and 22.3 s, so single runs move by a few seconds. The SKY130 Miller amplifier has the least room. Its search judges about 22000 estimates, and its network solves take most of that time.
- Predicting every corner of every candidate instead of stopping at the first miss chose the same SKY130 sizing in 19.3 s against 17.2 s, in one run of each pinned to two cores on the same tree. The saving is small here, because the first-stage current is set at one corner before judging and the gate voltages and curves of every choice at every corner take several seconds on their own.
