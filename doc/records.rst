Mismatch records
================

Two runs outside CI check the tuned benches over mismatch with seeds that CI does not draw. Both use the netlists of this release with both OTAs extracted, at tt.

Sixty samples of the ac bench
-----------------------------

``signoff sim signoff/kasbb.toml ac --corner tt --samples 60 --seed 777`` calibrates each sample with its tuner deck and then runs the channel deck at the code found, in both ranges and with the code held at -40 and 85 C. The first five samples were lost to a rebuild of the d_cosim library by a concurrent ``make crossed`` and were run again with ``--samples 5 --seed 777``, which draws the same samples. Every one of the 60 samples gave every figure of the bench, and no channel deck had to fall back to gmin stepping.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
   * - Code
     - 24
     - 25
   * - -3 dB frequency, 1 MHz range
     - 0.994 MHz
     - 1.017 MHz
   * - -3 dB frequency, 2 MHz range
     - 1.986 MHz
     - 2.038 MHz
   * - Code held, 1 MHz range, at -40 and 85 C
     - 0.960 MHz
     - 1.052 MHz
   * - Code held, 2 MHz range, at -40 and 85 C
     - 1.914 MHz
     - 2.121 MHz

Same code from one deck and from two
------------------------------------

The ac, noise and model benches run the tuner in a deck of its own and the channel in a second deck, with kasbb_tune placed first in both, so that a sample draws the same values for the replica as one deck holding the whole circuit would. ``signoff sim bench/samecode.toml samecode --corner tt --samples 10 --seed 777`` calibrates the whole circuit in one deck. It found the same code as the ac bench's tuner deck in the run above at tt and in each of the ten samples (24 in samples 1, 4, 6 and 7, and 25 in the others). An earlier run of 30 samples with seed 4242 on the netlists before the bank's last change (60 fixed units at the nominal value over 86) agreed in all 33 points as well, with the replica's current equal within 0.01 % in each.
