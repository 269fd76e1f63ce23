# Lock error set by the filter's slow tail

The first whole-loop run at tt (`python3 benches/loop.py --corner tt --band 7`,
gear until 0.8 us after release, 1.3 us after release in all) gave a lock
error of 5.23 ps, just over the 5 ps row. The offset had settled near -15 ps
in gear, then moved to -52 ps within 0.4 us of gear dropping and was still
turning when the run ended.

The cause is the slow closed-loop pole near the filter's zero (R1 C1 =
0.76 us, 0.38 us in gear). The preset leaves vtune 50 to 100 mV from the lock
point (vpre is 0.85 V at tt, the lock point 0.80 V), so C1 must move by that
much, and the phase error that drives that charge decays with the slow pole.
When gear drops, the pump current falls by 4, so the same C1 current needs
four times the phase error, and the tail restarts at the slower time
constant. The linear loop equations (whirl/loop.py) show the same: with a 50
to 100 mV vtune error and no gear, the error over the last 20 cycles is still
8 to 16 ps 1.5 us after release.

The bench now follows the controller's plan exactly: gear from release until
64 quiet reference cycles (lock asserting, 0.66 us), then 1.14 us without
gear. At tt this gave a lock error of 2.32 ps (`python3 benches/loop.py
--corner tt`, 38 minutes on one core). A bumpless gear change, or a preset
nearer the calibrated lock point, would shorten the run; both wait for the
controller.
