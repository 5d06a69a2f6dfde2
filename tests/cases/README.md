# Test cases

The raw files here were made once by ngspice-45 from the two decks beside them, in a folder whose `.spiceinit` held `set num_threads=1`:

| file | made by |
|---|---|
| rc_ac_binary.raw, rc_ac_ascii.raw, rc_tran_binary.raw, rc_tran_ascii.raw | `ngspice -b rc.cir` |
| rc_multi_binary.raw (an AC and a transient plot) | `ngspice -b -r rc_multi_binary.raw rc_batch.cir` |

Both RC sections have a corner of 1 MHz (1 kΩ, 159.155 pF). The negative side of rc.cir is driven with the opposite sign.

trim_network.cir is a deck for tests/test_trim_search.py, which overrides its scale, trim_power, carry and trim_target_db: three equal RC sections per side whose natural frequency is fb · scale · g(code)^trim_power, where carry 1 gives codes 7 and 8 the same g, with benches/trim_search.ctl included in its .control block as the channel benches include it.

cell_scaling.log is written for tests/test_design.py in the form of the cell_scaling bench's log: k of 0.5, 1 and 2 at 10 and 20 MHz in both ranges, where k = 0.5 leads (h = 1.02 + 0.10j at 10 MHz) and has 2% more G per unit k, and k = 1 and 2 lag.

extracted_equaliser.spice is a shortened netlist in the form of the equaliser's extraction, for tests/test_design.py: a few capacitors on each signal net, one between v1p and v1n, one on an inner net and some on the three common-mode control nets, all of which the wiring must ignore.

results/ holds a small configuration (signoff/channel.toml including signoff/limits.toml) and a spec folder (values.csv, table.md) in the form that a signoff run writes, for tests/test_results.py. Its values are chosen so that each corner's worst differs from its first value, and the row with both bounds has its worst at the lower bound at tt and at the upper bound at slow.

coupling_equaliser.spice is a shortened netlist in the form of the equaliser's extraction, for tests/test_coupling.py: outp and outn carry the uneven coupling to vdd that an earlier layout had (15.6 and 4.8 fF), v2p twice the capacitance to vss of v2n, split over two capacitors on v2n, and pairs that lie just inside and just outside the bound of 10% or 1 fF.

loop_gain.cir is a deck for tests/test_loop_gain.py, which overrides its parameters, loop_names and loop_paths: behavioural loops whose loop gain is known in closed form (two poles; a pole with a parallel path whose second unity crossing is worse; two poles with a parallel band-pass whose first crossing is worse; three poles), each broken by the probes vstab_NAME and istab_NAME inside the blocks xdut.xa and xdut.xb, with benches/loop_gain.ctl included in its .control block as benches/stability.sp includes it.
