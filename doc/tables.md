# gm/ID tables

The sizers choose gm/ID and L for every device from tables of simulated device data, never from square-law equations. This guide tells you what the tables hold, how to build them and how to look figures up in them.

## What a table holds

One table holds one device of one kit at one corner. It is swept at a fixed width and over four axes.

| axis | SKY130 | SG13G2 |
|---|---|---|
| L (µm) | each model bin gridded on its own from the least L to 8, 52 values (`pfet_01v8_lvt` 40 from 0.35) | 20 values from 0.13 to 8 |
| VSB (V) | 0 to 1.2 in steps of 0.2, to 1.8 for the `_lvt` devices | 0 to 0.8 in steps of 0.1 |
| VDS (V) | 0.05 to 1.8 in steps of 0.05 | 0.04 to 1.2 in steps of 0.04 |
| VGS (V) | 0 to 1.8 in steps of 0.025 | 0 to 1.2 in steps of 0.02 |
| W (µm) | 5 | 5 |

Each point keeps id, gm, gds, gmb, vth and vdsat, and the device's capacitance matrix cgg, cgs, cgd, cdd, cdg, cds, csg, csd and css, as the device's model reports them at that bias. All voltages and the drain current are magnitudes, so a PMOS table reads like an NMOS one. The diagonal terms cgg, cdd and css are dQ/dV of the terminal's own charge, and the others are -dQi/dVj, the charge of terminal i against the voltage of terminal j. The matrix is not symmetric (cdg is not cgd), because the drain and the source share the channel charge unequally. The terms between the gate and the drain or source, and the diagonal ones, include the overlap capacitances, and cdd and css include the drain and source junctions. SKY130's BSIM4 model reports the off-diagonal terms as dQi/dVj and the overlap and junction capacitances apart, so the sweep negates the former and adds the latter. SG13G2's PSP model reports the off-diagonal terms as -dQi/dVj, but its overlap and junction capacitances apart too, so the sweep adds them.

The devices and grids are kit facts in `wingspan.kits`.

Each device has a VSB grid of its own. The rail-to-rail input stage lifts the sources of its low-threshold pairs to near the 1.8 V supply at the ends of its common-mode range, so the tables of those two devices reach the supply.

| device | VSB (V) | values |
|---|---|---|
| `nfet_01v8`, `pfet_01v8` | 0 to 1.2 in steps of 0.2 | 7 |
| `nfet_01v8_lvt`, `pfet_01v8_lvt` | 0 to 1.8 in steps of 0.2 | 10 |
| `sg13_lv_nmos`, `sg13_lv_pmos` | 0 to 0.8 in steps of 0.1 | 9 |

The table's header records the grid it was swept on, and a lookup outside it fails (see "Special cases").

### The L axis

The SKY130 models are binned in L, and the bins do not join. At W 5 µm, `ff` and 125 °C, VGS 0.6 V, VDS 0.9 V and VSB 0, `nfet_01v8` draws 9.96 µA at L = 0.17998 µm and 7.64 µA at 0.18 µm. Inside a bin the figures are not monotonic either, and near the lower end of some bins they bend sharply. The same device at the same bias rises from 7.7 µA at 0.187 µm to 10.1 µA at 0.208 µm, and `nfet_01v8_lvt` at `ss_hot`, VGS 1.5 V and VDS 0.9 V doubles its gds from 35 µS at 2 µm to 68 µS at 2.095 µm. These figures come from dense L sweeps (10 and 16 values a bin) made with the table's own sweep deck on the changes that became commit f1c8794.

The build therefore reads the bins and grids each of them on its own. It takes the `.model` cards of each device's binned model from `sky130A/libs.tech/combined/continuous/models_fet.spice` under `$PDK_ROOT`, and from any file that it includes. A bin covers lmin <= L < lmax and wmin <= W < wmax, as ngspice picks them, and the build keeps the bins that hold the table's W. So a point on a bin's edge belongs to the bin above it. Each bin then gets these L values.

| point | where |
|---|---|
| lower end | lmin, or the device's least L where that lies inside the bin |
| top | lmax less 0.01%, for example 0.17998 under 0.18, because lmax itself belongs to the next bin |
| between | evenly in log L raised to the power 1.5, so that they crowd toward the lower end where the bins bend most |
| count | 9 a bin whose lower end lies under 0.5 µm, and 6 a bin above |

The bin from 8 µm contributes its lower end alone. At W 5 µm the bins of `nfet_01v8`, `pfet_01v8` and `nfet_01v8_lvt` end at 0.18, 0.25, 0.5, 1, 2, 4 and 8 µm, and those of `pfet_01v8_lvt` at 0.5, 1, 1.5, 2, 4 and 8 µm. The table's header keeps the bins as `l_bins`, so that the lookup needs no model file.

The SG13G2 PSP model is not binned, so its L axis is one range of 20 values spaced in the same way from 0.13 to 8 µm.

A reader that finds no model file, no subcircuit of the device, a card without lmin, lmax, wmin or wmax, or bins that leave a gap or overlap at the table's W stops with `bins.BinError` and builds no table.

## Building the tables

You build every table of both kits with one command.

    make tables

It runs one ngspice process a kit, corner, polarity and VSB grid, as many at a time as the machine has cores, longest first, and prints each table as it is finished. A run steps VSB for every instance in its deck, so only devices with the same VSB grid share a run. On SKY130 each of the four devices therefore runs alone. Each run loads the transistor models alone (see "The model lines") and renders its deck from `templates/gmid_sweep.spice.j2` into `build/tables/runs/<kit>/<corner>/<devices>/`. The deck loads the models once, holds one instance an L of each device and sweeps VGS inside VDS with a nested `.dc`, once for each VSB. A device swept beside another comes out within a part in 10^7 of the same device swept alone. With `wingspan tables --kit sky130 --corner tt --force` on the working tree on top of commit c7c0b1a, 28 of the about 54 million values of the four SKY130 `tt` tables moved by that much against the tables of that commit, swept device by device, where Newton stopped a little apart. `make netlist` then drew the same netlists from the tables of every corner built that way. The test `test_a_group_of_devices_in_one_run_agrees_with_each_device_alone` holds the two within 1e-6. The parser reads the binary raw files with numpy and writes `build/tables/<kit>/<corner>/<device>.npz`, in single precision and without compression, and then removes the raw files. Single precision holds about seven digits, far finer than the models, and halves the tables. Compression saved about 10% of a table's size and made each load four times slower (0.79 s against 0.21 s for the SKY130 `tt` `nfet_01v8` table, one timing each on the working tree on top of commit ceb99e1), and a sizing loads up to 20 tables. Past 3 GB of build folder signoff copies a built file of over 1 MB into a fault's copy only when the fault names it in `needs`, so the selector's fault names the four tables that its build reads.

You can build one kit and corner alone.

    wingspan tables --kit sky130 --corner tt

| option | meaning |
|---|---|
| `--kit K` | a kit, `sky130` or `sg13g2`; repeat it for both (default both) |
| `--corner C` | a corner of the kit; repeat it for several (default every corner) |
| `--device D` | a device key of the kit, such as `nfet` or `pfet_lvt` (default every device) |
| `--jobs N` | parallel ngspice runs (default one a core) |
| `--force` | rebuild tables whose inputs have not changed |
| `--no-check` | build only, without the operating-point check |
| `--out F` | build into folder F, with its runs and checks, instead of `build/tables` |

Others may read `build/tables` while you rebuild it. Build into another folder, let the check pass and then replace the folder in one move.

    make tables TABLES_OUT=build/tables.next
    rm -rf build/tables && mv build/tables.next build/tables

A table is rebuilt only when its inputs change. Its header holds one hash over the rendered deck, the `.spiceinit` lines, the kit's model files and the ngspice version, and the build compares it with the hash of the table on disk. The header also records the kit, corner, device, W, the grids, the model lines, the model files' hash and the ngspice version.

The corners are those of the locked limits, followed by two headroom corners. The slow corner at the low supply (`slow_1v62`, `slow_1v08`) uses the same model corner and temperature as `ss_cold`, so it reads the `ss_cold` table. The sizers check headroom at `sf` and `fs` at -40 °C and the lowest supply as well, so each kit has these two corners with tables of their own. Both kits therefore have nine tables for each device.

| corner | kit | process | temperature (°C) | supply (V) | resistors and capacitors |
|---|---|---|---|---|---|
| `sf_1v62` | SKY130 | `sf` | -40 | 1.62 | typical |
| `fs_1v62` | SKY130 | `fs` | -40 | 1.62 | typical |
| `sf_1v08` | SG13G2 | `sf` | -40 | 1.08 | typical |
| `fs_1v08` | SG13G2 | `fs` | -40 | 1.08 | typical |

The headroom corners are corners of the kit, so `kit.corner("sf_1v62")` answers and a block file may name them. They are not corners of the locked limits. `kit.spec_corners()` gives the locked limits' corners alone, in their order, and `kit.corners` lists the headroom corners after them.

### The model lines

The sweep and check runs load a kit's transistor models and nothing else. SKY130's own library section, such as `.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt`, loads the diodes, BJTs, resistors, capacitors and legacy cells too, and those took about 3.3 s of the 3.4 s that each run spent loading models. The build therefore writes the kit's section out, with its `.param` lines and these files under `sky130A/libs.tech/combined/continuous/`.

| file | holds |
|---|---|
| `parameters_fet_<process>.spice` | the corner's transistor parameters |
| `parameters_res_nom.spice`, `parameters_cap_nom.spice` | parameters that `models_global.spice` reads |
| `models_global.spice` | the global parameters and the scale option |
| `models_fet.spice` | the transistor subcircuits and their binned models |

An `.op` of one device took 0.07 s with these lines against 3.4 s with the whole section, on one core on the working tree on top of commit e7b5ecd. The SG13G2 kit's lines load `cornerMOSlv.lib`, which holds the MOS models alone, so its runs keep them.

A file left out must not be able to change a transistor. The build reads every file that the section leaves out, and every file that one of them includes, and stops with `TableError` where one defines a top-level parameter, subcircuit, model or function that the kept files define, or sets an option that the kept files do not set. It stops in the same way where the section holds a line other than a comment, a `.param` or an `.include`. The test `test_transistor_lines_give_the_whole_library_numbers_to_the_last_bit` biases each SKY130 device once at `ff_cold`, with the transistor lines and with the whole library, and finds every value of the two `.op` runs equal to the last bit. The sizers and the proofs still load the whole library.

## Looking figures up

You load a table and ask it for any quantity or ratio at a given L, VDS and VSB, and at either VGS or gm/ID.

    from wingspan import gmid

    nfet = gmid.load("sky130", "tt", "nfet")
    nfet.lookup("GM_GDS", L=0.5, VDS=0.9, VSB=0, GM_ID=15)
    nfet.lookup("ID_W", L=[0.5, 1, 2], VDS=0.9, GM_ID=[10, 15, 20])
    nfet.lookup("VGS", L=1, VDS=0.9, GM_ID=12)

| name | meaning |
|---|---|
| `ID`, `GM`, `GDS`, `GMB` | drain current (A) and conductances (A/V) |
| `CGG`, `CGS`, `CGD`, `CDD`, `CDG`, `CDS`, `CSG`, `CSD`, `CSS` | capacitances (F) |
| `VTH`, `VDSAT` | threshold and saturation voltage (V) |
| `FT` | gm / (2 pi cgg) (Hz) |
| `VGS`, `VDS`, `VSB`, `L`, `W` | the bias and size of the answer |
| `A_B` | any ratio of two names above, such as `GM_ID`, `GM_GDS`, `ID_W`, `GM_CGG` |

Every argument may be an array, and the arguments broadcast against each other as numpy arrays do. A lookup by gm/ID finds the VGS where gm/ID meets the target on the strong-inversion side of gm/ID's peak.

The lookup interpolates L through a cubic in log L of the four nearest grid values inside the model bin that holds the L asked for, and never takes a grid value from another bin. A bin's own points describe only that bin, because the bins do not join. The choice of coordinate comes from the dense sweeps of the section "Refused L ranges", thinned to grids of 10 points a SKY130 bin and 20 SG13G2 points and compared at the points left out. A cubic in log L missed 1% at 0.10% of the SKY130 values and 0.09% of the SG13G2 ones, a cubic in 1/L at 0.11% and 0.12%, and a quadratic in log L at 0.15% and 0.18%. An L just under a bin's upper end, above its top grid value, is extrapolated from the bin's own cubic over less than 0.01%. VSB, VDS and VGS are interpolated through cubic polynomials of the four nearest grid points. Positive quantities are interpolated on their logarithm, because they grow exponentially in weak inversion. A lookup by gm/ID builds one gm/ID curve for each distinct L and bias, so it is quicker where many targets share them.

## How the tables are checked

`wingspan tables` checks every table it has built or found against a single ngspice `.op` of the same device at the same bias, one `.op` deck for each kit and corner. The deck loads the same transistor lines as the sweep. Each table is checked in two kinds of point. id, gm and gds must each be within 1% of the operating point at both kinds.

| kind | points a table | L | VGS, VDS and VSB |
|---|---|---|---|
| `grid` | 3, in weak, moderate and strong inversion (85%, 50% and 25% of the peak gm/ID) | the grid value nearest 1 µm | in the middle of a grid cell, VDS near half the supply and VSB in the first cell |
| `between` | 10 | drawn evenly in log L over the grid, never on a grid value and never in a refused range | drawn evenly inside the table's own grids, so VSB reaches 1.8 V on the `_lvt` tables |

The `between` points come from a fixed seed and the table's kit, corner and device, so a run draws the same points as the last one until the grid or the refused ranges change. Values are rounded to what the `.op` deck writes, 5 significant digits of L and 0.1 mV of bias.

The results go to `reports/tables/op_check_sky130.csv` and `reports/tables/op_check_sg13g2.csv`, a row a value, with the kind in the `kind` column and the point in the `region` column (`weak`, `moderate`, `strong`, or `between_1` to `between_10`). A value that misses the 1% fails the command unless `signoff/pending` lists its point as a `miss:tables:<kit>:<corner>:<device>:<region>` row. The command prints a line for each kit and kind with the values and points within 1% and the worst value.

These are the figures of `wingspan tables` on the changes that became commit f1c8794, run on two cores.

| kit | kind | points | points within 1% | values within 1% | worst value |
|---|---|---|---|---|---|
| SKY130 | `grid` | 84 | 84 | 252 of 252 | gm -0.29%, `pfet_01v8_lvt`, `ff_cold`, L = 1 µm |
| SKY130 | `between` | 280 | 275 (98.2%) | 833 of 840 | gds +1.70%, `pfet_01v8`, `ff_hot`, L = 0.71705 µm |
| SG13G2 | `grid` | 42 | 42 | 126 of 126 | gds -0.17%, `sg13_lv_pmos`, `ss_cold`, L = 1.0279 µm |
| SG13G2 | `between` | 140 | 134 (95.7%) | 408 of 420 | gds -4.51%, `sg13_lv_nmos`, `ff_cold`, L = 0.57269 µm |

Each of the 11 `between` points past 1% is a `miss:tables` row of `signoff/pending` with its figures. Eight of them lie at VDS under 0.1 V, in the first or second VDS cell of the grid, where the current bends most against VDS. The worst SG13G2 point, for example, sits at VDS 0.058 V. These misses come from the VDS axis as much as from L, and a finer VDS grid near zero is not tried yet.

At the headroom corners the check on the uncommitted headroom-corner changes over commit ceb99e1 found four points past 1%. Each is a `miss:tables` row of `signoff/pending` with its figures.

| kit | corner | device | point | values past 1% | bias | drain current at the point |
|---|---|---|---|---|---|---|
| SKY130 | `fs_1v62` | `nfet_01v8` | `between_10` | gds -1.000% | L 0.8671 µm, VGS 0.1564 V, VDS 0.137 V, VSB 1.183 V | 2.3 aA |
| SG13G2 | `sf_1v08` | `sg13_lv_pmos` | `between_8` | gm -99.5%, gds -3.0% | L 2.4073 µm, VGS 0.0725 V, VDS 0.1329 V, VSB 0.4739 V | 52 fA |
| SG13G2 | `fs_1v08` | `sg13_lv_pmos` | `weak` | gm +90.8% | L 1.0279 µm, VGS 0.03 V, VDS 0.62 V, VSB 0.05 V | 60 fA |
| SG13G2 | `fs_1v08` | `sg13_lv_pmos` | `between_6` | id -1.31%, gm -1.31% | L 0.65591 µm, VGS 1.0713 V, VDS 0.058 V, VSB 0.2132 V | 28 µA |

The first three lie where the device is off. The last lies in the first two VDS cells, as most of the earlier misses do. The `weak` point at `fs_1v08` is not in weak inversion, because the peak gm/ID at its bias comes from leakage (see "Special cases").

The `_lvt` grids to 1.8 V move the `between` points of the `_lvt` tables, because each point's VSB is drawn over the table's own grid from the same seed. With the working tree on top of commit f10b424, 60 of those 180 points lie above VSB 1.2 V, and all their 180 values are within 1%, the worst id -0.44% of `nfet_01v8_lvt` at `sf_1v62`, L 1.0845 µm and VSB 1.39 V. No point missed that `signoff/pending` does not list. The listed point `nfet_01v8_lvt` `between_4` at `ss_cold` moved to VSB 0.88 V and is now within 1%. The listed point `nfet_01v8_lvt` `between_5` at `fs` moved to VSB 0.35 V and still misses, by gm -1.01% and gds +1.46%.

### Refused L ranges

A dense L sweep (16 values a bin, VSB 0 and 0.6 V on SKY130, 61 values and VSB 0 and 0.4 V on SG13G2, the full VGS and VDS grids, every corner) was compared with the built tables at every dense L off the grid. Where the table missed the sweep by more than 1% at any bias, the lookup refuses the stretch between the two grid values around that L, and the check draws no point there. A refused lookup raises `gmid.LookupRangeError` with the range and the figure, for example `sky130_fd_pr__nfet_01v8_lvt at tt: L = 2.3 um is in the refused range 2 < L < 2.76 um, where gds misses the dense sweep by up to 13.4%`. The grid values at both ends still answer. The ranges are kit facts in `wingspan.kits`.

| device | corners | refused L (µm) | worst miss against the dense sweep |
|---|---|---|---|
| `nfet_01v8` | `ff_cold` | 0.15121 to 0.16413 | gm 24.8% |
| `nfet_01v8` | `ff_hot`, `ff_cold` | 0.18263 to 0.1941 | gds 9.4% |
| `nfet_01v8` | `ff_cold` | 0.53197 to 0.69001 | gds 1.4% |
| `nfet_01v8` | `ff_hot` | 0.59582 to 0.69001 | gds 1.1% |
| `nfet_01v8_lvt` | `ss_hot`, `ss_cold` | 0.23551 to 0.24998 | gds 1.7% |
| `nfet_01v8_lvt` | every corner but `ff_hot` | 2 to 2.76 | gds 13.4% |
| `nfet_01v8_lvt` | `ff_hot` | 2 to 3.9996 | gds 18.3% |
| `nfet_01v8_lvt` | every corner but `ff_hot` | 3.284 to 3.9996 | gds 1.7% |
| `pfet_01v8_lvt` | `ff_cold` | 0.82099 to 0.9999 | gm 1.9% |
| `pfet_01v8_lvt` | `ss_cold` | 1.108 to 1.4998 | gm 2.1% |
| `nfet_01v8` | `sf_1v62` | 0.59582 to 0.69001 | gds 1.1% |
| `nfet_01v8` | `fs_1v62` | 0.53197 to 0.69001 | gds 1.1% |
| `nfet_01v8_lvt` | `sf_1v62`, `fs_1v62` | 2 to 2.76 | gds 6.0% |
| `nfet_01v8_lvt` | `sf_1v62`, `fs_1v62` | 3.284 to 3.9996 | gds 1.3% |
| `pfet_01v8_lvt` | `fs_1v62` | 0.82099 to 0.9999 | gm 2.3% |
| `pfet_01v8_lvt` | `sf_1v62` | 1.108 to 1.4998 | gm 2.7% |

The rows of the headroom corners come from a dense sweep of their own on the uncommitted headroom-corner changes over commit ceb99e1, with 16 values a bin spaced evenly in log L and the same VSB values and grids. The same sweep at `sf` and `ss_cold` found exactly the ranges that the table lists for those corners, so the two sweeps agree on where a lookup fails. Their worst figures differ a little (gm 2.6% against 2.1% for `pfet_01v8_lvt` at `ss_cold`), because the dense L values lie in other places.

The dense sweep found no SG13G2 range to refuse. Its only misses over 1% there were the gm of `sg13_lv_pmos` at VGS under 0.1 V, where leakage drives gm through zero (see "Special cases"). At `sf_1v08` and `fs_1v08` the misses also lie only where the device is off, at VGS up to 0.14 V and drain currents under 1.1 pA at W 5 µm. The dense sweep ran at two VSB values, so a miss that appears only at another VSB is found by the `between` check alone.

## Build time and lookup time

The `_lvt` VSB grids to 1.8 V add a fifth to the points of each SKY130 corner, 4,330,944 against 3,605,616. Their runs sweep one device each, and in the quieter runs these took 18% less time a point than the earlier runs of two devices each, so the whole build came out a little faster than before. These are `make tables` from an empty table folder on two cores (`taskset -c 0,1`), each run into a table folder of its own, the working tree on top of commit f10b424 against that commit.

| figure | commit f10b424 | working tree |
|---|---|---|
| `make tables` while other work loaded the machine (s) | 551.7 | 541.1 |
| `make tables` on a quieter machine (s) | 506.6 | 480.9 |
| processor time of the quieter run (s) | 1004.4 | 955.5 |
| SKY130 runs of the quieter run, their times added up (s) | 789.7 | 774.9 |

Neither fits the share of 8 minutes (480 s) on this machine. The quieter run of the working tree took 0.9 s over it and that of the commit 26.6 s, and a loaded machine adds about a tenth. The runs described below built the same 54 tables in 349.5 s on an earlier state of the build. Splitting each table into runs of 26 L values took 476.8 s in one run, within the spread of single runs, so the build keeps one run a table.

On two cores (`taskset -c 0,1`), `wingspan tables` built and checked all 54 tables from an empty table folder in a median of 349.5 s over three runs, against 423.2 s over four runs of commit e7b5ecd. The runs are on the working tree on top of commit e7b5ecd, taken in turn with those of the commit, each into a table folder of its own. Other work ran on the machine's other cores throughout, so single runs spread by up to 17%. The tables of both came out equal bit for bit, all 575,696,160 values of the 54 tables, and the check wrote the same reports with the same verdicts.

| figure | commit e7b5ecd | working tree |
|---|---|---|
| `wingspan tables`, each run (s) | 395.6, 462.1, 438.2, 408.3 | 374.0, 349.5, 346.6 |
| build stage, median (s) | 401.5 | 342.4 |
| check stage, median (s) | 21.8 | 7.1 |
| processor time of the command (s) | 869.2, 812.3 | 695.8, 688.8 |
| SKY130 run of `nfet` and `nfet_lvt` at `tt`, ngspice alone on one core (s) | 37.8 | 30.9 |
| parse of that run's raw files (s) | 1.6 | 0.8 |
| check of one SKY130 corner (s) | 4.1 to 5.3 | 0.8 to 1.0 |

Three changes made the difference. The runs load the transistor models alone (see "The model lines"), which took 6.9 s off the SKY130 run in the table, twice the 3.4 s of the load itself, and 3.3 to 4.3 s off each SKY130 check run. The parser reads the raw files with numpy instead of spicelib and stacks the traces of all instances at once, with the same arithmetic on the same values. The build starts the runs with the most instance points first, so that the short SG13G2 runs fill the end.

Most of what is left is ngspice's own work. The same SKY130 run without its saved operating-point vectors took 14.3 s, so ngspice spends 16.6 s of the 30.9 s fetching the operating-point values of 2,080 vectors at each of the 18,396 biases, by name each time. The SG13G2 runs spend 2.8 s of their 6.6 s in the same way. Dropping any of these vectors would drop a table quantity.

On two cores (`taskset -c 4,5`), `wingspan tables --force` built all 42 tables of both kits and checked them in 399 s, 6.6 minutes, against the budget of 8 minutes. The check alone, with the tables current, took 25 s. Both are runs on the changes that became commit f1c8794. A SKY130 table of 52 L values takes about 19 s on one core and an SG13G2 table about 7 s. The parser reads every trace of a raw file in one pass.

The headroom corners add 12 tables. On two cores (`taskset -c 0,1`), building and checking only their tables took 121.9 s, 104.2 s for SKY130 and 17.6 s for SG13G2. The `sf` corner of both kits took 63.2 s in the same way. `wingspan tables --force` then built all 54 tables and checked them in 478.6 s, 1.4 s under the budget of 8 minutes, so the table build has no room left for another corner. All 54 tables in single precision took 1.9 GB with compression. These runs are on the uncommitted headroom-corner changes over commit ceb99e1, before the tables were stored without compression, which also takes about 2 s off each table's write. The report "CI time on two cores" holds the table stage of the committed build.

`make bench-tables` times one kit and corner of the build and three kinds of lookup, and writes `reports/tables/benchmark.md`. Its run on two cores on the same changes gave these times a point, 10,000 points a call.

| lookup | µs a point |
|---|---|
| gm/gds at a given VGS, every point its own L | 4.1 |
| ID/W at a given gm/ID, one L and bias for all | 6.1 |
| ID/W at a given gm/ID, every point its own L | 14.6 |

## Special cases

- A query outside a grid raises `gmid.LookupRangeError` with the grid's range, for example `VDS = 2 is outside the table's grid of 0.05 to 1.8`, or `sky130_fd_pr__nfet_01v8 at tt: VSB = 1.201 is outside the table's grid of 0 to 1.2`. So does an L under the device's least L, an L in a refused range, or a gm/ID that the device cannot reach at that bias.
- A kit, corner or device that does not exist raises `kits.KitError`, which names the ones that exist. A missing table tells you the command that builds it.
- A raw file that is missing, cut or garbled, or whose sweep does not follow the grid, stops the build of that table with `gmid.TableError` and writes no table. A table file that is cut, garbled or lacks a quantity fails to load with the same error.
- A SKY130 library section that the build cannot write out as transistor lines, or whose left-out files could change a transistor, stops the build with `gmid.TableError` (see "The model lines").
- Where gm falls under 1% of the drain current, the lookup holds it at 1% of the drain current, so that gm/ID stays defined. This happens only where the device is off, for example where leakage turns the SG13G2 PMOS's gm negative near VGS = 0 at high VDS and VSB.
- No device can exceed gm/ID = 1/UT. Points above that bound come from leakage at very low VGS, and the peak search and the gm/ID lookup leave them out.
- Leakage can also fake a peak under that bound. `sg13_lv_pmos` at `fs_1v08`, L 1.0279 µm, VDS 0.62 V and VSB 0.05 V reads gm/ID 45.4 /V at VGS 0.02 V, above its real plateau of about 41.5 /V and under 1/UT of 49.8 /V at -40 °C. A lookup by gm/ID at that bias therefore answers from the leakage, for example VGS 0.034 V for gm/ID 38. Check the VGS of a gm/ID lookup at the SG13G2 headroom corners before you trust it.
- `wingspan plot-gmid --kit sky130 --device nfet` draws gm/ID against ID/W and gm/gds against gm/ID at several L into `build/plots/`. `make plots` draws every device at `tt`.
