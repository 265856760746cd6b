Crossing runs
=============

The sign-off corners are tt, ss (1.7 V, -40 C, resistors and capacitors high)
and ff (1.9 V, 125 C, low). The crossings below pair the ends of the
specification's ranges differently, and each block's shortest bench was run
there once, outside CI, with ``benches/crossings.toml`` (which adds these
corners to the sign-off configuration) and
``make crossings`` (``signoff sim benches/crossings.toml BENCH --corner NAME``,
with ``--samples 2`` for the comparator and ``--samples 0`` otherwise), the
schematic blocks with the extracted unit array, at commit 7d0d0af (the commit of the README's results), during and after
its CI run. The comparator runs use the first two fixed seeds, the others are
nominal (``--samples 0``). The settle bench runs every corner at -40 C and
125 C, so each cold and hot pair of a process gives the same settle runs.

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

==========================  ==============  ================================  =======
Bench (row)                 Crossing        Figure                            Verdict
==========================  ==============  ================================  =======
trim (trim_steps)           ss_cold_rlow    0.012 LSB                         met
trim (trim_steps)           ff_hot_low_vdd  0.021 LSB                         met
trim (trim_steps)           sf_cold         0.010 LSB                         met
trim (trim_steps)           sf_hot          0.021 LSB                         met
trim (trim_steps)           fs_cold         0.012 LSB                         met
trim (trim_steps)           fs_hot          0.023 LSB                         met
stability (bias_stability)  ss_cold_rlow    87.4 deg                          met
stability (bias_stability)  ff_hot_low_vdd  86.0 deg                          met
stability (bias_stability)  sf_cold         87.6 deg                          met
stability (bias_stability)  sf_hot          86.9 deg                          met
stability (bias_stability)  fs_cold         86.2 deg                          met
stability (bias_stability)  fs_hot          86.0 deg                          met
startup (startup)           ss_cold_rlow    186 ns                            met
startup (startup)           ff_hot_low_vdd  212 ns                            met
startup (startup)           sf_cold         175 ns                            met
startup (startup)           sf_hot          234 ns                            met
startup (startup)           fs_cold         175 ns                            met
startup (startup)           fs_hot          301 ns                            met
comparator (comp_offset)    ss_cold_rlow    0.20 mV                           met
comparator (comp_offset)    ff_hot_low_vdd  0.34 mV                           met
comparator (comp_offset)    sf_cold         0.20 mV                           met
comparator (comp_offset)    sf_hot          0.20 mV                           met
comparator (comp_offset)    fs_cold         0.20 mV                           met
comparator (comp_offset)    fs_hot          0.20 mV                           met
settle (settle_fullscale)   ss_cold_rlow    4.39 ns at -40 C, 5.09 at 125 C   met
settle (settle_fullscale)   ff_hot_low_vdd  6.13 ns at -40 C, 11.06 at 125 C  missed
settle (settle_fullscale)   sf, 1.7 V       5.28 ns at -40 C, 6.62 at 125 C   met
settle (settle_fullscale)   fs, 1.7 V       5.09 ns at -40 C, 8.85 at 125 C   missed
settle (settle_midscale)    every crossing  2.08 ns or less                   met
settle (glitch)             every crossing  2.89 pVs or less                  met
settle (feedthrough)        every crossing  0.057 LSB or less                 met
==========================  ==============  ================================  =======

Full-scale settling misses at 1.7 V and 125 C with ff and fs devices, as it
does at ss (R15 and R23): the on switch leaves saturation at
the top of the swing. At that commit it stood in signoff/pending with the
sign-off figure (settle_fullscale); the rework that mended it is run at the
crossings below. The whole and
calibration benches were not run at the crossings, because each takes a
quarter of an hour of a core.

Crossings after the headroom rework
-----------------------------------

With the switch rail, the 1.0/1.0 source unit, the compact cascode and the
redrawn array, the two crossings where full-scale settling had missed were
run again at 74979ca, hot only (``signoff sim benches/crossings.toml settle
--corner NAME --at temp=125``), with resistors and capacitors high
(``ff_hot_low_vdd`` and ``fs_hot_rhigh``, both also corners of
signoff/kadwell.toml for the headroom row). headroom_mv at both is judged in
CI and given in the datasheet.

==========================  ==============  ================================  =======
Bench (row)                 Crossing        Figure                            Verdict
==========================  ==============  ================================  =======
settle (settle_fullscale)   ff_hot_low_vdd  11.02 ns at 125 C                 missed
settle (settle_fullscale)   fs_hot_rhigh    7.01 ns at 125 C                  met
settle (settle_midscale)    both            3.89 ns or less                   met
settle (glitch, stretch)    both            7.50 and 11.23 pVs                over 5
settle (feedthrough)        both            0.048 LSB or less                 met
==========================  ==============  ================================  =======

At ff, 1.7 V, 125 C the switch rail sits at 0.67 V and its follower recovers
slowly: 6 ns after the full-scale edge vsw is still 8.6 mV off and moving by
2.2 mV/ns, against 1.4 mV and 0.24 mV/ns at ss, 125 C, and every on cell's
cascode drain follows it. The rail's shunt is a compromise between this
crossing and ss at 125 C (doc/failures.rst, switch rail). This crossing stays
listed here as a miss until the rail is mended. The whole and calibration
benches and the other blocks' benches were not run at the crossings after
the rework.

The settle bench with its paced steps (doc/failures.rst, settle bench) was
run at both crossings at 51e4273 (``signoff sim signoff/kadwell.toml settle
--corner NAME``, both temperatures):

==========================  ==============  ================================  =======
Bench (row)                 Crossing        Figure                            Verdict
==========================  ==============  ================================  =======
settle (settle_fullscale)   ff_hot_low_vdd  6.75 ns at -40 C, 11.0 at 125 C   missed
settle (settle_fullscale)   fs_hot_rhigh    6.90 ns at -40 C, 7.02 at 125 C   met
settle (settle_midscale)    both            3.88 ns or less                   met
settle (glitch, stretch)    both            7.12 and 10.96 pVs                over 5
settle (feedthrough)        both            0.048 LSB or less                 met
==========================  ==============  ================================  =======

signoff/pending lists both misses, settle_fullscale_crossing and
glitch_crossing, with these figures.
