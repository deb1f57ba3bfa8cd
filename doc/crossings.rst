==========================
tundra-sar crossed corners
==========================

1. Runs
=======

The locked corners pair the slow process with the low supply and the cold
end, and the fast process with the high supply and the hot end. The
specification's ranges also allow the crossings below, which ``make
crossings`` runs once on each block's shortest benches through ``signoff sim
... --at`` and a scratch configuration with two extra corners for the
opposite resistor and capacitor set. The runs recorded here were made on the
schematic and are not part of CI. They were made with ``make crossings`` on
the circuits of commit 5d0f5c0 (design notes, note 1.19).

The following table names the crossings.

.. list-table::
   :header-rows: 1

   * - Name
     - Process
     - Supply
     - Temperature
     - R and C
   * - ss_1v62_125c
     - ss
     - 1.62 V
     - 125 C
     - high
   * - ff_1v62_125c
     - ff
     - 1.62 V
     - 125 C
     - low
   * - ff_1v98_m40c
     - ff
     - 1.98 V
     - -40 C
     - low
   * - ss_low_rc
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_high_rc
     - ff
     - 1.98 V
     - 125 C
     - high

2. Results
==========

The following table gives each row at each crossing. A value in bold misses
its row.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss_1v62_125c
     - ff_1v62_125c
     - ff_1v98_m40c
     - ss_low_rc
     - ff_high_rc
   * - gate_ron, Ohm (2000)
     - 223.0
     - 157.6
     - 84.8
     - 159.9
     - 124.8
   * - reference_ron, Ohm (2000)
     - 1222.9
     - 901.8
     - 897.8
     - 1433.3
     - 922.0
   * - top_ron, Ohm (3000)
     - 705.9
     - 479.1
     - 175.5
     - 485.7
     - 286.7
   * - trim_span, mV (25, budget 27)
     - 38.98
     - 42.25
     - 32.40
     - 25.61 (a)
     - 45.74
   * - decision_time, ns (5, budget 4)
     - 2.31
     - 1.48
     - 1.93
     - 4.70 (a)
     - 1.30
   * - cmp_kickback, mV (1)
     - 0.49
     - 0.58
     - 0.10
     - 0.10
     - 0.09
   * - stress_voltage, V (0.1)
     - 0.088
     - 0.075
     - 0.0997
     - 0.098
     - 0.0997
   * - stress_junction, V (0.3)
     - 0.182
     - 0.229
     - 0.217
     - 0.182
     - 0.185

(a) Within the specification's limit and over the project's budget, as at
the locked slow corner (README, section 2).

3. What failed
==============

Nothing misses at the crossings on these circuits. On the circuits of
commit 7039e05 the comparator's kick at full trim missed 1 mV at both hot
crossings with 1.62 V, where the faster
integration node fell low enough after a decision for a channel to form
under its low-Vt cancel device. The cancel devices are now regular-Vt
(design notes, note 1.18), and both crossings are kept as the row
cmp_kickback_low_supply_hot in ``signoff/sar_adc.toml``. ``make
crossings`` also ran the bench at 1.62 V and 125 C with the opposite
resistor and capacitor sets: 0.48 mV at ss and 0.66 mV at ff. The stress
row holds at every crossing, with almost no margin at ff.

The converter (``adc_dc``) was run once at each of the two hot crossings
with 1.62 V, by ``signoff sim ... adc_dc --corner fast --at vdd=1.62`` and
``--corner slow --at temp=125``, on the same circuits. At both the eight
codes were exact, with no unresolved strobe, no wrong decision and no DAC
glitch, and the converter drew 88.3 uW at ff and 76.9 uW at ss.
