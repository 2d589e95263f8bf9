* read timing and reference of the sense amplifier, shared by the offset, column and pattern benches
.param vref_fraction=0.9
.param sae_delay={vdd < 1.0 ? 5n : 1n}
.param sample_delay={vdd < 1.0 ? 80n : 5n}
