cacboost under heavy load, the extra pumps
==========================================

The four extra pumps of ``cacboost validate`` draw 17 uA to 29 uA from stages of 1 pF to
2.5 pF at 2.8 MHz to 3.5 MHz, so ``I / (2 f C)`` is 2 V to 3 V a stage against the 2.96 V
that a 3.0 V clock gives. The attempts at bringing the model's output within 15 % of ngspice
there are listed below, each at tt.

1. Model attempts
-----------------

The first attempt is the steady state of the landed main before this change. Each stage
lost the charge moved over C' and ``I R_sw``, with R_sw the on-resistance of the switch pair
at a gate drive of ``alpha V_clk``. Its figures come from the validate run recorded in the
earlier ``cacboost:misses`` rows of ``signoff/pending``.

The second attempt is the transfer-gap steady state of ``doc/cacboost_model.rst`` section 1.
Each transfer closes under a smooth square law with the drive it has through the half
period, and the model refuses a load whose drive at the end of the half period lies too
far below the threshold. Its figures come from ``python3 -m cacboost validate --jobs 3`` on
the commit that carries this record.

The results are listed below, model against ngspice.

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Pump
     - Attempt 1, switch resistance at alpha V_clk
     - Attempt 2, transfer gaps
   * - draw02
     - 6.171 V against 3.935 V, +56.8 %
     - refused, end drive 0.765 V against a 0.921 V threshold
   * - draw03
     - 3.966 V against 2.264 V, +75.1 %
     - refused, end drive 0.358 V against a 0.563 V threshold
   * - draw05
     - 6.578 V against 5.092 V, +29 %
     - refused, end drive 0.869 V against a 0.942 V threshold
   * - draw08
     - refused
     - refused, end drive -0.375 V against a 0.563 V threshold

2. Findings
-----------

Both attempts miss all four. The second gives the ten pumps of the fixed list at tt within
1.7 % on the output and brings pump10's peak in, so it stays. In ngspice draw03 and draw08
settle below VDD (2.264 V and 1.940 V against 3.3 V), where the stages lose gain rather than
add it, and draw02 and draw05 gain 0.16 V and 0.45 V a stage, below the switches'
thresholds. Neither model holds a chain whose stages end each half period below threshold. No third attempt was made; the four stay as
``cacboost:misses`` rows with these figures.
