Crossing runs
=============

The sign-off corners are tt, ss (1.7 V, -40 C, resistors and capacitors high)
and ff (1.9 V, 125 C, low). The crossings below pair the ends of the
specification's ranges differently, and each block's shortest bench was run
there once, outside CI, with ``benches/crossings.toml`` (which adds these
corners to the sign-off configuration) and
``signoff sim benches/crossings.toml BENCH --corner NAME --samples 2``, the
schematic blocks with the extracted unit array, at the commit that the README's
results name. The samples are the first two fixed seeds.

=================  ===========================================================
Crossing           Conditions
=================  ===========================================================
ss_cold_rlow       ss, 1.7 V, -40 C, resistors and capacitors low
ff_hot_low_vdd     ff, 1.7 V, 125 C, resistors and capacitors high
sf_cold, sf_hot    sf, 1.7 V, -40 C and 125 C
fs_cold, fs_hot    fs, 1.7 V, -40 C and 125 C
=================  ===========================================================

Results
-------

=========================  ==============  ===========================  =======
Bench (row)                Crossing        Figure                       Verdict
=========================  ==============  ===========================  =======
trim (trim_steps)          ss_cold_rlow    0.009 LSB                    met
trim (trim_steps)          ff_hot_low_vdd  0.025 LSB                    met
trim (trim_steps)          sf_cold         0.007 LSB                    met
trim (trim_steps)          sf_hot          0.018 LSB                    met
trim (trim_steps)          fs_cold         0.015 LSB                    met
trim (trim_steps)          fs_hot          0.022 LSB                    met
stability (bias_stability) ss_cold_rlow    88.0 deg                     met
stability (bias_stability) ff_hot_low_vdd  86.8 deg                     met
stability (bias_stability) sf_cold         88.1 deg                     met
stability (bias_stability) sf_hot          87.5 deg                     met
stability (bias_stability) fs_cold         87.0 deg                     met
stability (bias_stability) fs_hot          86.8 deg                     met
comparator (comp_offset)   ss_cold_rlow    0.20 mV, gain 16.5 to 19.8   met
comparator (comp_offset)   sf_cold         0.20 mV, gain 18.3 to 23.3   met
comparator (comp_offset)   ff_hot_low_vdd  0.34 mV                      met
=========================  ==============  ===========================  =======

The trim figures are the nominal runs. The comparator figures are the worse of
the two seeds, and the sign-off seed that misses at ff (signoff/pending) is not
among them.

Not run yet
-----------

The comparator bench at the sf_hot, fs_cold and fs_hot
crossings, and the settle and startup benches at every crossing, were not run
before the session's CI run, because they would have shared its cores. The
corners therefore do not count as closed, and the crossings stay in
signoff/pending.
