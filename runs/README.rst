Recorded runs
=============

The files in this folder are written by make targets outside CI and committed as they came out,
failures included. They are not edited by hand.

.. list-table::
   :header-rows: 1

   * - File
     - Made by
     - What it holds
   * - crossings.toml
     - written here
     - the configuration of the crossings: the corners of the specification's process, supply,
       temperature and passive ranges that tt, slow_cold and fast_hot leave out
   * - crossings/startup.txt, crossings/sweep.txt
     - ``make crossings``
     - what ``signoff sim runs/crossings.toml BENCH --samples 0`` printed for every crossing corner;
       the recorded files were made with every corner at once, before the target ran two at a time, and
       crossings/startup.txt with a 9 ns startup deck measured from 7 to 9 ns (the deck now runs 10 ns,
       measured from 8 to 10 ns), and crossings/sweep.txt with every point grown from tank noise over
       1.5 ns (the points now start from a 20 fC kick and run 1.0 ns)
   * - sweep_mismatch.txt
     - ``make sweep-mismatch``
     - what ``signoff sim signoff/lobar.toml sweep --corner tt --samples 10`` printed, ten fixed seeds,
       with the redrawn tune and the sweep's 1.0 ns kicked points; signoff sim ends with exit 1 because
       the tuning_coverage row is missed
