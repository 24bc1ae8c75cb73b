# Benches

Every bench is a plain ngspice deck with a title line, listed as a `[[bench]]` of
`signoff/gmcell.toml`. It instantiates gmcell by name, takes its supplies from `{vdd}` and prints each
figure as `name = number` in the unit of its row of the specification. A bench used in CI is the short
form of the characterisation bench of the same name.

No bench is written yet. The rows that wait for them stand in `signoff/pending`.
