# Benches

Every bench is a plain ngspice deck with a title line, listed as a `[[bench]]` of
`signoff/gmcell.toml`. It instantiates gmcell by name, takes its supplies from `{vdd}` and prints each
figure as `name = number` in the unit of its row of the specification. A bench used in CI is the short
form of the characterisation bench of the same name.

| bench | what it does | figures of rows |
|---|---|---|
| gm.sp | one DC sweep through VTUNE of 10, 20 and 50 mV with vinp 5 mV either side of vagnd, then reference chains at the probed bias of M1A and M1G | gm_10mV, gm_20mV, gm_50mV, gm_ratio, idd_50mV, idd_bias_50mV, gm_check_pct |
| noise.sp | .noise of the unity-gain integrator with 60 pF at VTUNE = 20 mV, 0.1 to 10 Hz | vn_rms_uV |
| pd.sp | operating point with en low | idd_pd_nA |

The thd and startup benches are not written yet, and their rows stand in `signoff/pending`.
