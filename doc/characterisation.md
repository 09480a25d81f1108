# Device characterisation

The first step of the sizing tool describes every device type the block uses by the ACM model: the threshold VT0, the specific current I_S, the slope factor n, a DIBL coefficient and gm/ID against inversion level. Step 2 takes its currents from these figures, so they are extracted at every corner of the specification, from the kit's own models in ngspice.

    kabringsizer sky130 characterise
    kabringsizer sg13g2 characterise

Each command writes `characterisation/KIT/devices.json` and one plot a device type. Both files are generated and committed with the command and run named inside (the JSON's `generated_by` and `run`, the PNG's Software field). `--corner` and `--device` cut the run down, and such a run writes to `build/characterise/KIT` unless `--output` is given, so that the committed figures stay whole. `--workers` sets the number of ngspice processes at a time.

## Sweeps

The kit files `kits/sky130.toml` and `kits/sg13g2.toml` give the model library, its section per corner, the supply, the corners with their temperatures and the device types with a width and a list of lengths. A kit file is checked against the corners of the locked limits file, so a corner that is missing, at another temperature or supply, or not in the specification fails before anything runs.

| Kit | Device types | W (um) | L (um) |
|---|---|---|---|
| SKY130 | nfet_01v8, nfet_01v8_lvt, pfet_01v8 | 5 | 0.15, 0.5, 1, 2, 4 |
| SKY130 | pfet_01v8_lvt | 5 | 0.35, 0.5, 1, 2, 4 |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 5 | 0.13, 0.5, 1, 2, 4 |
| SG13G2 | sg13_hv_nmos | 5 | 0.45, 1, 2, 4 |

Source and bulk sit on ground. The gate is swept from -vdd/2 to the supply in 5 mV steps, once at VDS = phi_t/2 (12.9 mV at 27 C, 10.9 mV at -20 C) and once at VDS = vdd/2. The sweep starts below 0 V because at the fast, hot corner the gm/ID peak of pfet_01v8_lvt lies at -0.31 to -0.54 V and that of nfet_01v8_lvt at -0.12 to -0.22 V (`peak_gate_v` in devices.json). pMOS devices are swept with negative voltages and reported by magnitude. On SG13G2 every device is split into fingers of 10 um or less, because the low-voltage models hold only up to that width.

The decks run at tolerances set in each kit file and chosen by convergence runs over every device and length at every corner. At ngspice's defaults (abstol of 1 pA, gmin of 1e-12) weak-inversion currents near 0.1 nA come out with steps of a few % in gm/ID, and gmin adds a floor of 16 fA on SKY130. Against the defaults, the chosen setting moves n by up to 3.8 % on SKY130 and 4.0 % on SG13G2, and VT0 by up to 231 mV on the short pfet_01v8 at ss_cold, whose peak the default floor hides.

| Kit | Options | Against | Largest change of VT0, n, I_S |
|---|---|---|---|
| SKY130 | abstol=1e-15 reltol=1e-5 gmin=1e-15 | abstol=1e-16 reltol=1e-6 gmin=1e-16 | 1.7 mV, 0.10 %, 2.4 % |
| SG13G2 | abstol=1e-14 reltol=1e-5 gmin=1e-15 | abstol=3e-15 reltol=1e-6 gmin=1e-15 | 0.62 mV, 0.41 %, 0.93 % |

All four largest SKY130 changes are on pfet_01v8 at L = 0.15 um at sf, whose VT0 sits on the shoulder described under Results. The SG13G2 reference ran at four corners, because at ss_cold it stalled past 120 s. An abstol of 1e-15 stalls every SG13G2 pMOS sweep, which is why 1e-14 is kept there. The runs were made on 2026-12-24 by a short script around `characterise.deck()` with the code of 78889ed, which is not kept.

One ngspice process runs each corner. It loads the models once and steps through the lengths with `alterparam` and `reset`, and writes every point as a `name = value` line at six significant digits. The reader fails on an ngspice error, an unparsed line, a missing or repeated value, a sweep of the wrong length, a missing results file or a time-out. Every process runs on one thread in its own run folder under `build/characterise/`.

## Extraction

With V_P = (V_G - VT0) / n and the unified current equation (UICM)

    (V_P - V_S) / phi_t = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1),    I_D = I_S (i_f - i_r)

gm/ID at small VDS is 2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))), which tends to 1 / (n phi_t) in weak inversion. At V_G = VT0, i_f = 3, and at VDS = phi_t/2, i_r = 2.12. So:

- n = 1 / (phi_t x the peak of gm/ID)
- VT0 is the gate voltage where gm/ID has fallen to 2 / (2 + sqrt(1 + i_r)) = 53.1 % of the peak (Ultra-low-power conditioning circuit for an ISFET sensor, Annex C), interpolated between sweep points
- I_S = I_D(VT0) / (3 - i_r) = I_D(VT0) / 0.880, and I_SQ = I_S L / W
- sigma, the DIBL coefficient, is taken at V_G = VT0 - 3 n phi_t. The ratio of the saturated to the linear current there, beyond what the UICM gives at the two drain voltages, is read as a threshold shift per volt of drain.

The ratio 53.1 % and the factor 0.880 are computed for the exact VDS of each corner.

The sweeps have a leakage floor: 3.1 to 3.2 fA, flat, in the linear sweeps of SKY130 (11 to 92 fA saturated), and 0.02 fA to 5.4 pA on SG13G2 (up to 37 pA saturated), where it rises again towards negative gate voltage. The least current of a sweep is taken as the floor and subtracted, and only the part from where the rest last rose past 100 times the floor is used, so that a floor that is not flat bends gm/ID there by 1 % at most. Where the least current is the sweep's first point and the current still rises steeply there, it is the channel's own and nothing is cut. The extraction fails when the peak lies above 1/phi_t (n below 1), or at an inversion level above 0.03 by the extracted figures, which is what a sweep that starts too high gives.

On SKY130 the models' gm/ID keeps rising towards lower currents, so in 97 of the 100 sweeps the peak lies on the first point above the floor (`peak_at_floor` in devices.json, 19 of 70 on SG13G2). n is then the value 100 times above the floor, in weak inversion but not its limit. A probe on the sweeps of 26ac706 with the part starting at 10 times the floor gave n 2.4 to 5.9 % lower in those 97 sweeps.

A least-squares fit of ln I_D to the UICM from the gm/ID peak up is kept beside the figures as a check. For each length, the saturated sweep's channel part gives a table of V_G, gm/ID and n = 2 / (phi_t gm/ID (1 + sqrt(1 + i_f))) at i_f = I_D / I_S from 0.01 to 100, which is the gm/ID against inversion level curve that step 2 reads n at the operating point from. Rows under the floor cut are left out: sg13_lv_pmos at ff_hot starts at i_f = 0.03 for L = 1 and 2 um and at 0.1 for L = 4 um, where its saturated floor is about 30 pA. Every other table holds all nine rows.

## Results

At L = 1 um, run `kabringsizer KIT characterise` on 2026-12-24 at df1e78a (the `run` field of each devices.json). VT0 is given at ss_cold, tt and ff_hot, the rest at tt. The fit columns are the fitted VT0 and n, and the fitted I_S as a multiple of the extracted one.

| Device | VT0 (V) | I_SQ (nA) | n | sigma (mV/V) | UICM fit |
|---|---|---|---|---|---|
| nfet_01v8 | 0.656 / 0.622 / 0.584 | 150.8 | 1.41 | 6.6 | -13 mV, n 1.45, I_S x0.90 |
| nfet_01v8_lvt | 0.540 / 0.499 / 0.454 | 126.7 | 1.27 | 11.6 | -9 mV, n 1.31, I_S x0.99 |
| pfet_01v8 | 0.958 / 0.904 / 0.831 | 8.2 | 1.29 | 1.2 | +74 mV, n 1.57, I_S x4.51 |
| pfet_01v8_lvt | 0.604 / 0.437 / 0.257 | 15.5 | 1.41 | 35.3 | +48 mV, n 1.63, I_S x2.54 |
| sg13_lv_nmos | 0.343 / 0.275 / 0.197 | 193.6 | 1.24 | 35.8 | -7 mV, n 1.21, I_S x0.91 |
| sg13_lv_pmos | 0.439 / 0.376 / 0.301 | 48.5 | 1.22 | 1.5 | -8 mV, n 1.20, I_S x0.88 |
| sg13_hv_nmos | 0.706 / 0.639 / 0.556 | 63.9 | 1.34 | 5.3 | +12 mV, n 1.38, I_S x1.21 |

Over every corner and length, fit and extraction agree on VT0 within 27 mV for every nMOS type and for sg13_lv_pmos. They do not for the SKY130 pMOS types, where they differ by up to 358 mV (pfet_01v8) and 77 mV (pfet_01v8_lvt). The gm/ID of pfet_01v8 falls from its peak to a shoulder near 14 to 20 /V over about 0.3 V before it falls again (see `characterisation/sky130/pfet_01v8.png`), so no single n describes it, and at L = 0.15 um the 53.1 % point lands on the shoulder and gives VT0 = 0.44 V at tt against 0.90 V at L = 1 um. The ACM figures of pfet_01v8 and pfet_01v8_lvt are therefore only indicative, and step 2 must take their currents from the saturation table. The block uses them as mirrors and pull-ups, not in weak inversion.

The SKY130 library's sf section is commented as slow nMOS and fast pMOS, but its parameters lower the nMOS threshold by 27 mV and raise the pMOS one by 37 mV. The extraction agrees: at sf, nfet_01v8 has VT0 29 mV under tt and pfet_01v8 44 mV over it, and fs is the other way. On SG13G2, sf has the slow nMOS. The sign-off runs both skewed corners on each kit, so the coverage is the same, but a figure named sf means the opposite skew on the two kits.

## Checks

- A synthetic UICM sweep, rounded to six digits as ngspice writes it, gives back VT0, I_S and n within 1 % at -20, 27 and 85 C, by extraction and by the fit (`tests/test_acm.py`). A synthetic pair with a known DIBL coefficient gives it back within 2 %.
- One sweep of ngspice (sg13_lv_nmos, 5/1 um, tt, in `tests/fixtures/characterise/`) is extracted by hand from six of its rows in `tests/test_characterise.py`, and the tool's VT0, I_S and n agree with it within 0.1 %.
- The UICM with the committed VT0, I_S, n and sigma is held to a fresh ngspice operating point of each device type in saturation (VDS = vdd/2) at V_G = VT0, L = 1 um, tt, within 20 %. Run by hand through the test's own function at 78889ed, it gives -9.7 % (nfet_01v8), -4.6 % (nfet_01v8_lvt), +17.3 % (pfet_01v8), -6.9 % (pfet_01v8_lvt), -3.6 % (sg13_lv_nmos), -5.3 % (sg13_lv_pmos) and -5.1 % (sg13_hv_nmos).
- The same test 0.1 V under VT0, in weak inversion, in the same run, gives 0.2 %, 0.6 % and -1.0 % on SG13G2, and -14.6 % (nfet_01v8) and -19.1 % (nfet_01v8_lvt). It misses on the two SKY130 pMOS types, which stand in the tests as listed misses: pfet_01v8 -37.0 % and pfet_01v8_lvt -26.4 %. Just below VT0 their gm/ID is lower than the UICM's with n from the peak, so their current falls more slowly there and the UICM gives too little. Step 2 sizes the sense device in weak inversion and must therefore use n at the operating point, not n from the peak.
- A run of one process for all lengths of a corner gives exactly the values of one process a length (`tests/test_spice.py`, and all 43,320 values of the SKY130 benchmark).

CI runs the characterisation of one device type at one corner on each kit (nfet_01v8 and sg13_lv_nmos at tt) and checks it against the committed figures.
