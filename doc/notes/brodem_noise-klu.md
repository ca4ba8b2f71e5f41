# Noise bench: no noise analysis under KLU

When the [spice] options took ngspice's KLU solver to cut the threshold bench's time, the noise
bench stopped in every run of the whole sign-off (clean clone of dcece5d) with "Noise simulation
is not (yet) supported with 'option KLU'". Its row is a stretch row, so the verdict did not move,
and the row was printed as not measured.

Fix: the deck sets `.option sparse` after signoff's options, so its operating point and .noise
run on Sparse 1.3 while every transient keeps KLU. `signoff sim signoff/brodem.toml noise` at tt,
ss_cold and ff_hot then gave threshold_rms_pct of 0.096% to 0.170% (ff_hot, fast range), with
the extracted core.
