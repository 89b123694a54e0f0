Design notes
============

These notes keep each design failure met while building petwake, with its cause and fix, and the facts about simulation cost that shaped the testbenches. Figures come from schematic simulations unless stated otherwise. "scratch" marks a run of a development deck that is not in the repository.

Simulation cost
---------------

We measured the CPU cost of the whole macro before settling the benches. The deck was ``benches/wake.sp`` cut to 0.5 us, with en rising at 0.1 us and -60 dBm RF on from time zero, at ss_cold, one ngspice thread.

.. list-table::
   :header-rows: 1

   * - Run
     - CPU for 0.5 us
     - Time points
     - Newton iterations
   * - first bandgap (155 devices), default solver
     - 889 s
     - 27,872
     - 92,096
   * - second bandgap (49 devices), KLU
     - 331 s
     - 27,772
     - 91,179

Two facts set the cost, and neither is the RF:

- The time step is set by the clock edges. Every clock period holds about 200 accepted time points (27% more are rejected), clustered at the clock edges and at the delayed edge of the track pulse. That is about 40,000 points per microsecond with or without RF. A deck of the clock buffer and the sampler alone shows the same density, and the kit's logic alone shows about 77 points per period.
- The per-iteration cost is set by the PSP evaluations. About 690 MOS instances are evaluated at every Newton iteration (no bypass for OSDI models), 512 of them in the standard-cell logic, at about 4 us each. An 80-instance test gave 4 us per PSP MOS, 2.3 us per HBT and 0.9 us per rppd. KLU cut the time of a whole-macro run by 1.7 times, because the default sparse solver took about 40% of it. Every whole-macro deck therefore sets ``.options klu``. KLU is known to break ``.noise``, which no such deck runs.

At about 660 s of CPU per simulated microsecond, the 12.6 us of the wake bench cost about 2.3 hours of CPU, far above the 15 minutes that the plan allowed, and a single such run cannot finish within CI's hard limit of 120 minutes. The benches that need the whole macro for more than a few microseconds (wake, detect, response, ramp) are therefore run outside CI by ``make long``, which records their figures in ``sims/long.csv``. Their rows stand in ``signoff/pending`` with the recorded figure. CI runs the whole-macro power and power-down benches, the receive path without the logic (if_gain) and the reference benches.

The benches that contain no logic (if_gain and the bandgap benches) start from the operating point with en high. The five microseconds before RF in the whole-macro benches exist because an operating point with en high leaves the logic's flip-flops undefined, which does not apply without logic. The if_gain bench gave the same gains from the operating point as from a 5 us start (37.04 dB at 90 MHz, tt) at 139 s of CPU instead of 1,056 s.
