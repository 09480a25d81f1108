# Device characterisation

The first step of the sizing tool describes every device type the block uses by the ACM model: the threshold VT0, the specific current I_S, the slope factor n, a DIBL coefficient and gm/ID against inversion level. Step 2 takes its currents from these figures, so they are extracted at every corner of the specification, from the kit's own models in ngspice.

    kabringsizer sky130 characterise
    kabringsizer sg13g2 characterise

Each command writes `characterisation/KIT/devices.json` and one plot a device type. Both files are generated and committed with the command and run named inside (the JSON's `generated_by` and `run`, the PNG's Software field). `--corner` and `--device` cut the run down, and such a run writes to `build/characterise/KIT` unless `--output` is given, so that the committed figures stay whole. `--workers` sets the number of ngspice processes at a time.

## Sweeps

The kit files `kits/sky130.toml` and `kits/sg13g2.toml` give the model library, its section per corner, the supply, the corners with their temperatures, the simulator options, and the device types with a width, a list of further widths and a list of lengths. A kit file is checked against the corners of the locked limits file, so a corner that is missing, at another temperature or supply, or not in the specification fails before anything runs. Every width is swept at every length of its device type.

| Kit | Device type | W (um) | Further W (um) | L (um) |
|---|---|---|---|---|
| SKY130 | nfet_01v8 | 5 | 0.42, 1, 2, 4, 10 | 0.15, 0.5, 1, 2, 4, 8, 16 |
| SKY130 | nfet_01v8_lvt | 5 | 2, 10 | 0.15, 0.5, 1, 2, 4 |
| SKY130 | pfet_01v8 | 5 | 0.42, 2 | 0.15, 0.5, 1, 2, 4 |
| SKY130 | pfet_01v8_lvt | 5 | 0.42, 1, 2 | 0.35, 0.5, 1, 2, 4 |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 5 | none | 0.13, 0.5, 1, 2, 4 |
| SG13G2 | sg13_hv_nmos | 5 | none | 0.45, 1, 2, 4 |

Source and bulk sit on ground. The gate is swept from -vdd/2 to the supply in 5 mV steps, once at VDS = phi_t/2 (12.9 mV at 27 C, 10.9 mV at -20 C) and once at VDS = vdd/2. The sweep starts below 0 V because at the fast, hot corner the gm/ID peak of pfet_01v8_lvt lies at -0.25 to -0.58 V and that of nfet_01v8_lvt at -0.10 to -0.32 V (`peak_gate_v` in devices.json). pMOS devices are swept with negative voltages and reported by magnitude. On SG13G2 every device is split into fingers of 10 um or less, because the low-voltage models hold only up to that width.

One ngspice process runs each corner. It loads the models once and steps through the widths and lengths with `alterparam` and `reset`, and writes every point as a `name = value` line at six significant digits. Each point sets the options of its device type after its reset, because `reset` brings back the deck's `.option` line. A hand run on sg13_lv_nmos and sg13_hv_nmos at ss_cold, at 24ed88b, gave exactly the same values from a control-mode `option` as from the same `.option` line, and showed that the next reset restores the deck's own. The reader fails on an ngspice error, an unparsed line, a missing or repeated value, a sweep of the wrong length, a missing results file or a time-out. Every process runs on one thread in its own run folder under `build/characterise/`.

On three workers, `kabringsizer sky130 characterise --workers 3` took 90 s for its 920 sweeps and `kabringsizer sg13g2 characterise --workers 3` took 9 s for its 140 (at 38ae302).

## Simulator tolerances

The options are chosen by a convergence run on every device type at every corner, over all of its widths and lengths:

    python -m kabringsizer.convergence sky130 --workers 3
    python -m kabringsizer.convergence sg13g2 --workers 3

The script is `kabringsizer/convergence.py`. It runs each device type at each corner in a process of its own at each setting of a ladder, from abstol=1e-14 reltol=1e-5 gmin=1e-15 down to abstol=1e-17 reltol=1e-7 gmin=1e-17 in seven settings, and prints one line a device type, corner and setting. A run is clean when every sweep passes the refusal below, ngspice falls back to gmin stepping, source stepping or a transient operating point on no point, and it ends within 120 s. A run past that is counted as failed, because ngspice has no count limit on its fallbacks. The tightest clean setting of a device type and corner is its reference. A clean setting is taken when VT0 moves by at most 0.1 mV, n by 0.1 %, I_S by 0.5 % and the gm/ID peak by 0.2 % against the reference, over every width and length, and only when a second clean setting agrees with the reference, so that no figure rests on one setting alone. The kit takes the loosest setting that is taken at every device type and corner. Where none is, each device type takes the loosest one taken at all of its corners, set in its `[[device]]` table, and a table of corners is used only where no single setting holds for the device type.

The runs were made at 24ed88b and took 580 s (SKY130) and 1408 s (SG13G2) on three workers.

| Kit | Device type | Options | Largest change against the reference (VT0, n, I_S) |
|---|---|---|---|
| SKY130 | every type | abstol=1e-16 reltol=1e-6 gmin=1e-16 | 0.06 mV, 0.02 %, 0.07 % |
| SG13G2 | sg13_lv_nmos | abstol=1e-15 reltol=1e-5 gmin=1e-15 | none at the stored digits |
| SG13G2 | sg13_lv_pmos | abstol=1e-14 reltol=1e-5 gmin=1e-15 (the kit's) | none at the stored digits |
| SG13G2 | sg13_hv_nmos | abstol=1e-17 reltol=1e-6 gmin=1e-16 | none at the stored digits |

No single setting exists for SG13G2:

- sg13_lv_nmos steps back at ss_cold at abstol=1e-14 (by 1.36 % between 0.085 and 0.090 V at L = 0.13 um) and is clean at 1e-15 on every corner. From 1e-16 on it runs past 120 s at four or five corners, or gives a negative current.
- sg13_lv_pmos is clean at abstol=1e-14, with gmin at 1e-15 or 1e-16. At 1e-15 it steps back at tt and fs, falls back to stepping on 152 and 173 lines of the log at ff_hot and sf, and runs past 120 s at ss_cold. Every tighter setting steps back, gives a negative current or runs past 120 s.
- sg13_hv_nmos steps back at every corner down to abstol=1e-16 (by 0.38 to 1.19 %), except at ff_hot at 1e-16, and is clean at 1e-17 with reltol of 1e-6 or 1e-7. Its leakage floor lies at 0.02 to 1 fA.

On SKY130, abstol=1e-14 steps back on every device type at every corner, by 0.52 to 1.18 % in the 5 um sweeps at the shortest length. The former setting, abstol=1e-15 reltol=1e-5 gmin=1e-15, is clean but moves against the reference on pfet_01v8 at sf (VT0 by 1.67 mV, I_S by 2.43 %) and on pfet_01v8_lvt at ss_cold (0.37 mV, 0.65 %) and fs (0.18 mV, 0.24 %), so it is not taken there.

Where we looked (sg13_lv_nmos and sg13_hv_nmos), the step lies where the drain current is about 70 to 100 times abstol. Below it the current is about 1 % low over many points and then snaps back. This is what a point accepted after one Newton iteration from the previous point gives, since the linear prediction of an exponential over a 5 mV step falls short by about half the square of 5 mV / (n phi_t), 1.5 % at -20 C for n of 1.3. Setting abstol well under the current where the figures are read moves the step below that part of the sweep. The largest jump left in any run taken is 0.019 % (sg13_lv_pmos at ss_cold), a tenth of the limit.

## Refused sweeps

The extraction refuses a sweep whose current steps back, with an error that names the device type, width, length and corner, rather than reading a peak from it. Over the part of the sweep the figures come from (see Extraction), the sweep is refused when

- the current falls from one point to the next (gm below zero), or
- the step of ln I_D between two points differs from the mean of the steps on either side by more than 0.2 % (`JUMP` in `kabringsizer/acm.py`), as a current held low over a few points and then snapping back gives.

A smooth sweep gives at most 0.02 % here, and the steps found in the convergence runs were 0.38 % and more. Where two steps exceed the limit, the larger is named. Every sweep of the committed devices.json of both kits passes, since the step writes no file when one is refused.

## Extraction

With V_P = (V_G - VT0) / n and the unified current equation (UICM)

    (V_P - V_S) / phi_t = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1),    I_D = I_S (i_f - i_r)

gm/ID at small VDS is 2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))), which tends to 1 / (n phi_t) in weak inversion. At V_G = VT0, i_f = 3, and at VDS = phi_t/2, i_r = 2.12. So:

- n = 1 / (phi_t x the peak of gm/ID)
- VT0 is the gate voltage where gm/ID has fallen to 2 / (2 + sqrt(1 + i_r)) = 53.1 % of the peak (Ultra-low-power conditioning circuit for an ISFET sensor, Annex C), interpolated between sweep points
- I_S = I_D(VT0) / (3 - i_r) = I_D(VT0) / 0.880, and I_SQ = I_S L / W
- sigma, the DIBL coefficient, is taken at V_G = VT0 - 3 n phi_t. The ratio of the saturated to the linear current there, beyond what the UICM gives at the two drain voltages, is read as a threshold shift per volt of drain.

The ratio 53.1 % and the factor 0.880 are computed for the exact VDS of each corner.

The sweeps have a leakage floor. It is 3.1 to 3.6 fA, flat, in the linear sweeps of SKY130 (10 to 91 fA saturated), and 0.02 fA to 5.4 pA on SG13G2 (up to 37 pA saturated), where it rises again towards negative gate voltage. The least current of a sweep is taken as the floor and subtracted, and only the part from where the rest last rose past 100 times the floor is used, so that a floor that is not flat bends gm/ID there by 1 % at most. Where the least current is the sweep's first point and the current still rises steeply there, it is the channel's own and nothing is cut. The extraction fails when the peak lies above 1/phi_t (n below 1), or at an inversion level above 0.03 by the extracted figures, which is what a sweep that starts too high gives.

On SKY130 the models' gm/ID keeps rising towards lower currents, so in 108 of the 110 linear sweeps at 5 um the peak lies on the first point above the floor (`peak_at_floor` in devices.json, 346 of 350 at the further widths, 19 of 70 on SG13G2). n is then the value 100 times above the floor, in weak inversion but not its limit. A probe on the sweeps of 26ac706 with the part starting at 10 times the floor gave n 2.4 to 5.9 % lower in the 97 such sweeps of that run.

A least-squares fit of ln I_D to the UICM from the gm/ID peak up is kept beside the figures as a check. For each length, the saturated sweep's channel part gives a table of V_G, gm/ID and n = 2 / (phi_t gm/ID (1 + sqrt(1 + i_f))) at i_f = I_D / I_S from 0.01 to 100, which is the gm/ID against inversion level curve that step 2 reads n at the operating point from. Rows under the floor cut are left out. sg13_lv_pmos at ff_hot starts at i_f = 0.03 for L = 1 and 2 um and at 0.1 for L = 4 um, where its saturated floor is about 30 pA, and every other table, at every width, holds all nine rows.

## Results

At W/L = 5/1 um, run `kabringsizer KIT characterise --workers 3` on 2026-12-25 at 38ae302 (the `run` field of each devices.json). VT0 is given at ss_cold, tt and ff_hot, the rest at tt. The fit columns are the fitted VT0 and n, and the fitted I_S as a multiple of the extracted one.

| Device | VT0 (V) | I_SQ (nA) | n | sigma (mV/V) | UICM fit |
|---|---|---|---|---|---|
| nfet_01v8 | 0.656 / 0.622 / 0.584 | 150.8 | 1.41 | 6.6 | -13 mV, n 1.45, I_S x0.90 |
| nfet_01v8_lvt | 0.540 / 0.499 / 0.454 | 126.7 | 1.27 | 11.6 | -9 mV, n 1.31, I_S x0.99 |
| pfet_01v8 | 0.958 / 0.904 / 0.831 | 8.2 | 1.29 | 1.2 | +74 mV, n 1.57, I_S x4.51 |
| pfet_01v8_lvt | 0.604 / 0.437 / 0.257 | 15.5 | 1.41 | 35.3 | +48 mV, n 1.63, I_S x2.54 |
| sg13_lv_nmos | 0.343 / 0.275 / 0.197 | 193.6 | 1.24 | 35.8 | -7 mV, n 1.21, I_S x0.91 |
| sg13_lv_pmos | 0.439 / 0.376 / 0.301 | 48.5 | 1.22 | 1.5 | -8 mV, n 1.20, I_S x0.88 |
| sg13_hv_nmos | 0.707 / 0.639 / 0.556 | 63.9 | 1.34 | 5.3 | +12 mV, n 1.38, I_S x1.21 |

Over every corner and length at 5 um, fit and extraction agree on VT0 within 27 mV for every nMOS type and for sg13_lv_pmos (within 33 mV at the further SKY130 widths). They do not for the SKY130 pMOS types, where they differ by up to 358 mV (pfet_01v8) and 77 mV (pfet_01v8_lvt, 102 mV at 0.42 um). The gm/ID of pfet_01v8 falls from its peak to a shoulder near 14 to 20 /V over about 0.3 V before it falls again (see `characterisation/sky130/pfet_01v8.png`), so no single n describes it, and at L = 0.15 um the 53.1 % point lands on the shoulder and gives VT0 = 0.44 V at tt against 0.90 V at L = 1 um. The ACM figures of pfet_01v8 and pfet_01v8_lvt are therefore only indicative, and step 2 must take their currents from the saturation table. The block uses them as mirrors and pull-ups, not in weak inversion.

The SKY130 library's sf section is commented as slow nMOS and fast pMOS, but its parameters lower the nMOS threshold by 27 mV and raise the pMOS one by 37 mV. The extraction agrees: at sf, nfet_01v8 has VT0 29 mV under tt and pfet_01v8 44 mV over it, and fs is the other way. On SG13G2, sf has the slow nMOS. The sign-off runs both skewed corners on each kit, so the coverage is the same, but a figure named sf means the opposite skew on the two kits.

### Against the previous characterisation

The run above replaces the one of df1e78a, which used abstol=1e-15 on SKY130 and abstol=1e-14 on all of SG13G2. We compared every 5 um record of the two files. Changes over 0.05 mV in VT0 or 0.2 % in I_S are:

| Device | Corner | L (um) | VT0 (mV) | I_S | n | gm/ID peak (/V) |
|---|---|---|---|---|---|---|
| sg13_lv_nmos | ss_cold | 0.13 | +3.21 | +6.3 % | +2.5 % | 36.265 at 0.085 V to 35.397 at 0.335 V |
| sg13_hv_nmos | ss_cold | 0.45 | +0.38 | +0.7 % | +0.3 % | 33.561 to 33.461 |
| sg13_hv_nmos | ss_cold | 1 | +1.81 | +3.4 % | +1.4 % | 35.071 to 34.571 |
| sg13_hv_nmos | ss_cold | 2 | +2.25 | +4.2 % | +1.8 % | 34.638 to 34.037 |
| sg13_hv_nmos | ss_cold | 4 | +2.64 | +4.9 % | +2.1 % | 34.516 to 33.808 |
| sg13_hv_nmos | tt, sf, fs | 4 | +0.61 to +0.62 | +0.9 % | +0.4 % | 28.286 to 28.174 (tt) |
| pfet_01v8 | sf | 0.15 | -1.67 | -2.4 % | -0.1 % | 27.083 to 27.109 |

Each moved sg13_hv_nmos peak had been read at the solver step, at 0.15 to 0.32 V, and now lies at 0.34 to 0.55 V. The DIBL coefficient moved by 1.4 mV/V on sg13_lv_nmos at ss_cold and by 0.13 mV/V or less elsewhere. sg13_lv_pmos did not move. On SKY130 every other record moved by 0.05 mV or less in VT0, 0.08 % in I_S and 0.02 % in n. The files also gain the further widths, the lengths of 8 and 16 um of nfet_01v8, and the options of each corner (`options`).

## Widths and model bins

The SKY130 models are binned by length and width, and the seed takes each device's figures from a record in its own bin (doc/sizing.md, Device records). The further widths put a record at the widths the block uses (design/sky130/sizes.toml and seed.toml) in each bin where it has a transistor, and the lengths of 8 and 16 um cover its long nfet_01v8 devices. `tests/test_characterise.py` renders the netlist of both files and requires a record in the bin of every transistor at every corner. SG13G2's PSP models have no bins and gain no widths.

A record is found by

    kabringsizer.bins.record(kit, report, device, corner, width, length)

where kit is a kit name or a loaded kit, report the loaded devices.json, and width and length in um. It returns the record (the dict of one length) of the same device type and corner that lies in the model bin ngspice takes for that size, with `w_um`, `fingers` and the bin's edges (`bin_um`, as lmin, lmax, wmin, wmax in um) added. Where several records share the bin, it takes the one nearest in length and then in width, both on a log scale, so on SG13G2 it returns the nearest length at 5 um. It raises `BinError` where the size lies in no bin or no characterised record shares it. The bins are read from the kit's model files, following the library's section through its `.include` and `.lib` lines (and the sourcepath of the kit's `.spiceinit` for SG13G2), in the order the files define them.

ngspice 45 counts both edges of a bin in, within 1 nm, and of the bins that hold a size takes the one defined last. In the SKY130 files that is the narrower and shorter bin, so a size on a shared edge goes to the lower bin. An nfet_01v8 of 5/0.15 um therefore runs on `nshort_model.24` (3 to 5 um), the same card as one of 4/0.15 um, and one of 5.001 um on `nshort_model.16` (5 to 7 um). The same rule puts L = 0.5, 1, 2 and 4 um in the bin below each. A test holds `bin_of()` to the card that ngspice's `show` reports for eleven sizes at and around such edges.

The bins of the SKY130 models meet without a step in current (in a hand run of one operating point at ff_hot, at 24ed88b, 4.9999 and 5 um gave the same current per square within 1e-4), but the current per square moves strongly with width inside one bin. At L = 0.15 um and ff_hot, I_SQ of nfet_01v8 is 232.0 nA at 4 um and 180.7 nA at 5 um (+28 %), on the same card. A record of the same bin at another width is therefore not exact, which is why the further widths are the block's own widths rather than one a bin.

| Device (L = 0.15 um, 0.35 um for pfet_01v8_lvt) | I_SQ at tt (nA) by W (um) |
|---|---|
| nfet_01v8 | 91.8 (0.42), 114.1 (1), 146.6 (2), 165.7 (4), 167.6 (5), 61.4 (10) |
| nfet_01v8_lvt | 176.3 (2), 170.5 (5), 192.1 (10) |
| pfet_01v8 | 1.05 (0.42), 0.43 (2), 0.27 (5) |
| pfet_01v8_lvt | 10.1 (0.42), 11.4 (1), 17.6 (2), 14.3 (5) |

The seed does not call `record()` yet, so until it does it scales the 5 um records.

## Checks

- A synthetic sweep held 1.35 % low below 0.2 V is refused, one held 0.21 % low is refused and one held 0.19 % low passes. A falling current, a single raised point, and the larger of two steps or falls in either order are named (`tests/test_acm.py`). A step put into the sg13_lv_nmos fixture gives an error that names the device, width, length and corner.
- A synthetic UICM sweep, rounded to six digits as ngspice writes it, gives back VT0, I_S and n within 1 % at -20, 27 and 85 C, by extraction and by the fit (`tests/test_acm.py`). A synthetic pair with a known DIBL coefficient gives it back within 2 %.
- One sweep of ngspice (sg13_lv_nmos, 5/1 um, tt, in `tests/fixtures/characterise/`) is extracted by hand from six of its rows in `tests/test_characterise.py`, and the tool's VT0, I_S and n agree with it within 0.1 %.
- The UICM with the committed VT0, I_S, n and sigma is held to a fresh ngspice operating point of each device type in saturation (VDS = vdd/2) at V_G = VT0, L = 1 um, tt, within 20 %. Run by hand through the test's own function with the figures of 38ae302, it gives -9.7 % (nfet_01v8), -4.6 % (nfet_01v8_lvt), +17.3 % (pfet_01v8), -6.9 % (pfet_01v8_lvt), -3.6 % (sg13_lv_nmos), -5.3 % (sg13_lv_pmos) and -5.1 % (sg13_hv_nmos).
- The same test 0.1 V under VT0, in weak inversion, in the same run, gives 0.2 %, 0.6 % and -1.0 % on SG13G2, and -14.5 % (nfet_01v8) and -19.2 % (nfet_01v8_lvt), the latter 0.8 % inside the limit. It misses on the two SKY130 pMOS types, which stand in the tests as listed misses: pfet_01v8 -37.0 % and pfet_01v8_lvt -26.4 %. Just below VT0 their gm/ID is lower than the UICM's with n from the peak, so their current falls more slowly there and the UICM gives too little. Step 2 sizes the sense device in weak inversion and must therefore use n at the operating point, not n from the peak.
- A run of one process for all lengths of a corner gives exactly the values of one process a length (`tests/test_spice.py`, and all 43,320 values of the SKY130 benchmark).

CI runs the characterisation of one device type at one corner on each kit (pfet_01v8 with its three widths and sg13_lv_nmos at tt) and checks it against the committed figures. It also checks that every stored corner names the options the kit file gives it. The convergence runs are not part of CI.
