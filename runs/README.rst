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
   * - crossings/startup.txt, crossings/midtune.txt, crossings/sweep.txt
     - ``make crossings``
     - what ``signoff sim runs/crossings.toml BENCH -j CROSSING_JOBS --samples 0`` printed for every crossing
       corner, with the drawn leaf cells, their straps, the present 14 ns startup deck at a 0.25 ps
       step and the 1.0 ns kicked sweep points, paths given from the project's root; a bench that
       misses a row ends with the line "exit 1 from signoff sim"
   * - sweep_mismatch.txt
     - ``make sweep-mismatch``
     - what ``signoff sim signoff/lobar.toml sweep -j 2 --corner tt --samples 10`` printed, ten fixed
       seeds; signoff sim ends with exit 1 where a row is missed, and the file then says so on its
       last line
