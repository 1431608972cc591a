# Model parameters

`tt_200mhz.json` is generated: the model bench (`benches/model.py`) writes it as
`parameters.json` into its run folder, and this copy is from
`signoff sim signoff/pipsa.toml model --corner tt --at range=1 --samples 0` on
the committed netlists (schematic blocks with the extracted comparator,
flip-flop and DAC unit). `make model` runs the model on it. Copy a new run's
file over it after a change to the circuit.
