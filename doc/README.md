# Stivra documents

The datasheet is the place to start. It gives every figure with the run that made it, and the other pages hold the method and the records behind it.

| Page | What it holds |
|---|---|
| [Stivra datasheet](datasheet.md) | pins, operating conditions, every sign-off row with its source, the trim procedure and application notes |
| [Stivra design review](design_review.rst) | the review of the plan against the specification, before any circuit was drawn |
| [Running the benches](running.md) | how one bench is run while designing, the design testbenches, the make targets and the run time of CI |
| [Real-number model](model.md) | the model's equations, the block runs behind its parameters and the model bench's results |
| [Model records](model-records.md) | the record of the model at every pair of trim codes, long spectra and the trim over 200 mismatch draws |
| [Sequencer in the stock flow](flow.md) | the sequencer through the OpenROAD flow, its constraints, timing at each corner and the gate-level run |
| [Output noise](noise.md) | how the output noise is estimated without a periodic noise analysis, and the estimate at each corner |
| [Thermal noise of res_high_po](res-noise.md) | the record of the check that the kit's resistor makes thermal noise in `.noise` |
| [Generator output impedance and noise](scgen-zout.md) | the record of the generator in its hold state, which the noise estimate uses |
| [Crossings](crossings.md) | the block benches at the crossings of the specification's ranges and the rows kept from them |
| [Core layout](layout.md) | the drawn core's floorplan, matching, pins, extraction and layout checks |
| [Untrimmed offset of the generator and the filters](block-offset.md) | the block offsets over 30 mismatch samples against their share of the offset budget |
| [Core offset before trim](core-offset.md) | the record of the core's offset by device and over 40 mismatch samples |
| [Untrimmed offset of the whole circuit](offset-sweep.md) | the record of the whole circuit's offset over 50 mismatch samples |
| [Solver settings of the whole-circuit transient](solver-study.md) | the record of the solver study: each setting's figures and time against the default solver at three corners, behind the main bench's step control |
| [Design notes](notes/) | notes on design failures, each with its cause and what was changed |
| [Attempt records](attempts/) | the three recorded attempts at the amplitude trim span at the passive crossings |

The six records are written by their make targets, and the next run of a target rewrites its record. The plots of the datasheet are in `plots/` and are drawn by `make datasheet`.
