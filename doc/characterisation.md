# Device characterisation

The first step of the sizing tool describes every device type the block uses by the ACM model: the threshold VT0, the specific current I_S, the slope factor n, a DIBL coefficient and gm/ID against inversion level. Step 2 takes its currents from these figures, so they are extracted at every corner of the specification, from the kit's own models in ngspice.

    kabringsizer sky130 characterise
    kabringsizer sg13g2 characterise

Each command writes `characterisation/KIT/devices.json` and one plot a device type. Both files are generated and committed with the command and run named inside (the JSON's `generated_by` and `run`, the PNG's Software field). `--corner` and `--device` cut the run down, and `--workers` sets the number of ngspice processes at a time.

## Sweeps

The kit files `kits/sky130.toml` and `kits/sg13g2.toml` give the model library, its section per corner, the supply, the corners with their temperatures and the device types with a width and a list of lengths. A kit file is checked against the corners of the locked limits file, so a corner that is missing, at another temperature or supply, or not in the specification fails before anything runs.

| Kit | Device types | W (um) | L (um) |
|---|---|---|---|
| SKY130 | nfet_01v8, nfet_01v8_lvt, pfet_01v8 | 5 | 0.15, 0.5, 1, 2, 4 |
| SKY130 | pfet_01v8_lvt | 5 | 0.35, 0.5, 1, 2, 4 |
| SG13G2 | sg13_lv_nmos, sg13_lv_pmos | 5 | 0.13, 0.5, 1, 2, 4 |
| SG13G2 | sg13_hv_nmos | 5 | 0.45, 1, 2, 4 |

Source and bulk sit on ground. The gate is swept from 0 V to the supply in 5 mV steps, once at VDS = phi_t/2 (12.9 mV at 27 C, 10.9 mV at -20 C) and once at VDS = vdd/2. pMOS devices are swept with negative voltages and reported by magnitude. On SG13G2 every device is split into fingers of 10 um or less, because the low-voltage models hold only up to that width.

One ngspice process runs each corner. It loads the models once and steps through the lengths with `alterparam` and `reset`, and writes every point as a `name = value` line at six significant digits. The reader fails on an ngspice error, an unparsed line, a missing or repeated value, a sweep of the wrong length, a missing results file or a time-out. Every process runs on one thread in its own run folder under `build/characterise/`.

## Extraction

With V_P = (V_G - VT0) / n and the unified current equation (UICM)

    (V_P - V_S) / phi_t = sqrt(1 + i) - 2 + ln(sqrt(1 + i) - 1),    I_D = I_S (i_f - i_r)

gm/ID at small VDS is 2 / (n phi_t (sqrt(1 + i_f) + sqrt(1 + i_r))), which tends to 1 / (n phi_t) in weak inversion. At V_G = VT0, i_f = 3, and at VDS = phi_t/2, i_r = 2.12. So:

- n = 1 / (phi_t x the peak of gm/ID)
- VT0 is the gate voltage where gm/ID has fallen to 2 / (2 + sqrt(1 + i_r)) = 53.1 % of the peak (Ultra-low-power conditioning circuit for an ISFET sensor, Annex C), interpolated between sweep points
- I_S = I_D(VT0) / (3 - i_r) = I_D(VT0) / 0.880, and I_SQ = I_S L / W
- sigma, the DIBL coefficient, is taken at V_G = VT0 - 3 n phi_t. The ratio of the saturated to the linear current there, beyond what the UICM gives at the two drain voltages, is read as a threshold shift per volt of drain.

The ratio 53.1 % and the factor 0.880 are computed for the exact VDS of each corner. A least-squares fit of ln I_D to the UICM from the gm/ID peak up is kept beside them as a check. For each length, the saturated sweep gives a table of V_G, gm/ID and n = 2 / (phi_t gm/ID (1 + sqrt(1 + i_f))) at i_f = I_D / I_S from 0.01 to 100, which is the gm/ID against inversion level curve that step 2 reads n at the operating point from.

## Results

At L = 1 um, run `kabringsizer KIT characterise` on 2026-12-24 at cd7a610 (the `run` field of each devices.json). VT0 is given at ss_cold, tt and ff_hot, the rest at tt. The fit columns are the fitted VT0 and n, and the fitted I_S as a multiple of the extracted one.

| Device | VT0 (V) | I_SQ (nA) | n | sigma (mV/V) | UICM fit |
|---|---|---|---|---|---|
| nfet_01v8 | 0.652 / 0.618 / 0.581 | 142.2 | 1.38 | 6.3 | -5 mV, n 1.47, I_S x0.98 |
| nfet_01v8_lvt | 0.535 / 0.495 / 0.450 | 118.0 | 1.24 | 11.3 | +1 mV, n 1.34, I_S x1.10 |
| pfet_01v8 | 0.978 / 0.913 / 0.835 | 9.4 | 1.31 | 1.3 | +81 mV, n 1.65, I_S x4.37 |
| pfet_01v8_lvt | 0.609 / 0.441 / 0.285 | 16.3 | 1.43 | 35.7 | +60 mV, n 1.71, I_S x2.65 |
| sg13_lv_nmos | 0.339 / 0.275 / 0.198 | 193.6 | 1.24 | 35.8 | -7 mV, n 1.21, I_S x0.91 |
| sg13_lv_pmos | 0.436 / 0.372 / 0.302 | 45.4 | 1.19 | 1.4 | -5 mV, n 1.19, I_S x0.93 |
| sg13_hv_nmos | 0.703 / 0.635 / 0.555 | 60.5 | 1.31 | 5.1 | +12 mV, n 1.36, I_S x1.24 |

Over every corner and length, fit and extraction agree on VT0 within 23 mV for every nMOS type and for sg13_lv_pmos. They do not for the SKY130 pMOS types, where they differ by up to 295 mV (pfet_01v8) and 115 mV (pfet_01v8_lvt). The gm/ID of pfet_01v8 falls from its peak to a shoulder near 14 to 20 /V over about 0.3 V before it falls again (see `characterisation/sky130/pfet_01v8.png`), so no single n describes it, and at L = 0.15 um the 53.1 % point lands on the shoulder and gives VT0 = 0.50 V against 0.91 V at L = 1 um. The ACM figures of pfet_01v8 and pfet_01v8_lvt are therefore only indicative, and step 2 must take their currents from the saturation table. The block uses them as mirrors and pull-ups, not in weak inversion.

The SKY130 library's sf section is commented as slow nMOS and fast pMOS, but its parameters lower the nMOS threshold by 27 mV and raise the pMOS one by 37 mV. The extraction agrees: at sf, nfet_01v8 has VT0 29 mV under tt and pfet_01v8 43 mV over it, and fs is the other way. On SG13G2, sf has the slow nMOS. The sign-off runs both skewed corners on each kit, so the coverage is the same, but a figure named sf means the opposite skew on the two kits.

## Checks

- A synthetic UICM sweep, rounded to six digits as ngspice writes it, gives back VT0, I_S and n within 1 % at -20, 27 and 85 C, by extraction and by the fit (`tests/test_acm.py`). A synthetic pair with a known DIBL coefficient gives it back within 2 %.
- One sweep of ngspice (sg13_lv_nmos, 5/1 um, tt, in `tests/fixtures/characterise/`) is extracted by hand from six of its rows in `tests/test_characterise.py`, and the tool's VT0, I_S and n agree with it within 0.1 %.
- The UICM with the committed VT0, I_S, n and sigma is held to a fresh ngspice operating point of each device type in saturation (VDS = vdd/2) at V_G = VT0, L = 1 um, tt, within 20 %. It gives -8.2 % (nfet_01v8), -3.2 % (nfet_01v8_lvt), +15.8 % (pfet_01v8), -7.4 % (pfet_01v8_lvt), -3.6 % (sg13_lv_nmos), -3.7 % (sg13_lv_pmos) and -3.9 % (sg13_hv_nmos).
- The same test 0.1 V under VT0, in weak inversion, gives 0.2 %, -3.3 % and -3.2 % on SG13G2 and -16.5 % on nfet_01v8. It misses on three SKY130 types, which stand in the tests as listed misses: nfet_01v8_lvt -21.7 %, pfet_01v8 -36.4 % and pfet_01v8_lvt -25.5 %. Below VT0 the SKY130 models' gm/ID falls more slowly than the UICM with n from the peak, so the model gives too little current there. Step 2 sizes the sense device in weak inversion and must therefore use n at the operating point, not n from the peak.
- A run of one process for all lengths of a corner gives exactly the values of one process a length (`tests/test_spice.py`, and all 28,920 values of the SKY130 benchmark).

CI runs the characterisation of one device type at one corner on each kit (nfet_01v8 and sg13_lv_nmos at tt) and checks it against the committed figures.
