Crossings of the ranges
=======================

Each block's shortest bench runs once at the crossings of the supply, temperature and passive ranges that no sign-off corner covers. The runs are made by ``make crossings`` (crossings/run.sh), outside CI, at commit ce3cc0d. The DAC array and the output mirror are simulated on their merged extracted netlists and every other block on its schematic, as in the channel's sign-off configuration. The limits and verdicts are signoff's own, and the sampled rows run their usual mismatch samples. This page is generated from the run folders by celbal/crossings.py and is not edited by hand.

The logic supply stays at the corner's own value (1.08 V at ss, 1.32 V at ff). The passive corners come from crossings/celbal.toml, which CI does not run.

Block rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss, 3.0 V, 70 C
     - ff, 3.6 V, 0 C
     - ss, 3.6 V, 0 C
     - ff, 3.0 V, 70 C
     - ff, 3.6 V, 70 C, R and C wcs
     - ss, 3.0 V, 0 C, R and C bcs
   * - fullscale
     - at least 223.2, at most 272.8
     - 248.21 uA
     - 248.51 uA
     - 248.37 uA
     - 248.28 uA
     - 248.48 uA
     - 248.22 uA
   * - compliance
     - at most 2
     - 0.0018325 %
     - 0.052934 %
     - 0.023576 %
     - 0.0032988 %
     - 0.045054 %
     - 0.0020609 %
   * - dnl
     - at most 0.5
     - 0.047313 LSB
     - 0.049952 LSB
     - 0.049094 LSB
     - 0.048051 LSB
     - 0.048128 LSB
     - 0.049032 LSB
   * - comparator_offset
     - at least -15, at most 15
     - -2.5974 mV
     - -2.5603 mV
     - 2.5859 mV
     - -2.6737 mV
     - 2.5822 mV
     - -2.5183 mV
   * - comparator_offset_stretch
     - at least -8, at most 8
     - -2.5974 mV
     - -2.5603 mV
     - 2.5859 mV
     - -2.6737 mV
     - 2.5822 mV
     - -2.5183 mV
   * - sink_stability
     - at least 45
     - 72.982 deg
     - 68.14 deg
     - 71.761 deg
     - 70.99 deg
     - 73.024 deg
     - 69.023 deg

Level shifters and VDDL monitor
-------------------------------

The development bench benches/shifter.sp has no row. It drives the up shifters (celbal_level_up and celbal_level_up_b) on VDD and on a rail 0.8 V above it, with SAFE raised and released, and ramps VDDL into the VDDL monitor. It does not cover the return switch's shifter on VHR (celbal_level_hv) or the down shifters, which the whole-channel runs below exercise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - ss, 3.0 V, 70 C
     - ff, 3.6 V, 0 C
     - ss, 3.6 V, 0 C
     - ff, 3.0 V, 70 C
     - ff, 3.6 V, 70 C, R and C wcs
     - ss, 3.0 V, 0 C, R and C bcs
   * - Levels and SAFE held (bench's own check, must be 1)
     - 
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Delay, IN rising to OUT
     - ns
     - 4.618
     - 1.852
     - 4.898
     - 1.896
     - 2.178
     - 3.898
   * - Delay, IN falling to OUT
     - ns
     - 20.17
     - 8.671
     - 15.73
     - 12.17
     - 11.89
     - 15.2
   * - Delay on a rail 0.8 V above VDD, rising
     - ns
     - 5.54
     - 1.995
     - 5.762
     - 2.08
     - 2.378
     - 4.622
   * - Delay on a rail 0.8 V above VDD, falling
     - ns
     - 17.39
     - 7.652
     - 14.77
     - 9.952
     - 10.33
     - 13.4
   * - VDDL at which the monitor releases SAFE
     - V
     - 0.7863
     - 0.8053
     - 0.8816
     - 0.7135
     - 0.7704
     - 0.8269
   * - Highest OUT during a 1 us VDD ramp, VDDL down
     - V
     - 0.03486
     - 0.02937
     - 0.04223
     - 0.02281
     - 0.0232
     - 0.04199
   * - Highest OUT during a 100 us VDD ramp, VDDL down
     - V
     - 0.0214
     - 0.01903
     - 0.03104
     - 0.01234
     - 0.01248
     - 0.03073

Whole channel
-------------

The loop runs once where the sink's headroom is least, at slow process, 3.0 V and 70 C, with a 1% cathodic excess and Rs of 5 kOhm. The power-up bench runs both supply orders where the shifters' pull-downs, driven from VDDL, are weakest against VDD, at slow process, 3.6 V and 0 C.

.. list-table::
   :header-rows: 1

   * - Bench
     - Crossing
     - Row
     - Limit
     - Figure
   * - loop
     - ss, 3.0 V, 70 C
     - residual_typical
     - at most 50
     - 28.864 mV at slow_cold excess=1.0 rs=5000.0 temp=70.0
   * - loop
     - ss, 3.0 V, 70 C
     - residual
     - at most 50
     - 28.864 mV at slow_cold excess=1.0 rs=5000.0 temp=70.0
   * - loop
     - ss, 3.0 V, 70 C
     - offswitch
     - at most 0.1
     - 0.0736 mV at slow_cold excess=1.0 rs=5000.0 temp=70.0
   * - loop
     - ss, 3.0 V, 70 C
     - offswitch_slow_hot
     - at most 0.1
     - 0.0736 mV at slow_cold excess=1.0 rs=5000.0 temp=70.0
   * - powerup
     - ss, 3.6 V, 0 C
     - powerup_charge
     - at most 0.25
     - 0.00052797 nC at slow_cold order=1 vdd=3.6
   * - powerup
     - ss, 3.6 V, 0 C
     - powerup_vmid
     - at most 20
     - 0.00029606 uA at slow_cold order=0 vdd=3.6

Failures
--------

Every row was met and every run gave its figures.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 20 60 8 8

   * - Crossing
     - Command
     - Status
     - CPU s
   * - ss, 3.0 V, 70 C
     - ``signoff sim crossings/celbal.toml fullscale compliance dnl stability comparator shifter --corner slow_cold --at temp=70 -j 1 --out build/crossings/slow_hot_3v0``
     - 0
     - 585
   * - ff, 3.6 V, 0 C
     - ``signoff sim crossings/celbal.toml fullscale compliance dnl stability comparator shifter --corner fast_hot --at temp=0 -j 1 --out build/crossings/fast_cold_3v6``
     - 0
     - 512
   * - ss, 3.6 V, 0 C
     - ``signoff sim crossings/celbal.toml fullscale compliance dnl stability comparator shifter --corner slow_cold --at vdd=3.6 -j 1 --out build/crossings/slow_cold_3v6``
     - 0
     - 633
   * - ff, 3.0 V, 70 C
     - ``signoff sim crossings/celbal.toml fullscale compliance dnl stability comparator shifter --corner fast_hot --at vdd=3.0 -j 1 --out build/crossings/fast_hot_3v0``
     - 0
     - 580
   * - ff, 3.6 V, 70 C, R and C wcs
     - ``signoff sim crossings/celbal.toml fullscale compliance dnl stability comparator shifter --corner fast_hot_rc_worst -j 1 --out build/crossings/fast_hot_rc_worst``
     - 0
     - 529
   * - ss, 3.0 V, 0 C, R and C bcs
     - ``signoff sim crossings/celbal.toml fullscale compliance dnl stability comparator shifter --corner slow_cold_rc_best -j 1 --out build/crossings/slow_cold_rc_best``
     - 0
     - 654
   * - ss, 3.0 V, 70 C
     - ``signoff sim crossings/celbal.toml loop --corner slow_cold --at temp=70 --at excess=1 --at rs=5000 -j 1 --out build/crossings/loop``
     - 0
     - 368
   * - ss, 3.6 V, 0 C
     - ``signoff sim crossings/celbal.toml powerup --corner slow_cold --at vdd=3.6 -j 1 --out build/crossings/powerup``
     - 0
     - 134

The CPU time is user plus system time from /usr/bin/time, children included, 3995 s in all. A status of 1 is a missed row.
