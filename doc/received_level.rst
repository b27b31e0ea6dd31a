.. Written by make received (python3 -m lna.received) at commit e37776b on 2026-12-24. Do not edit.

Received level against the C_ex code
====================================

This table comes from held-code ``sp`` runs at commit e37776b, one a corner::

    signoff sim signoff/lna.toml sp --corner CORNER --at cex_code=0,1,2,3,4,5,6,7 --samples 0 -j 2

The level is the differential output against the source's open-circuit voltage at 2.44 GHz. S11 is the worst point from 2.40 to 2.48 GHz, and the tank column gives the tank code that the search chose at each held C_ex code. The code with the least worst-case S11 is 3 at tt, 2 at ss_hot and 5 at ff_cold.

=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
C_ex code  tt level (dB)  tt S11 (dB)  tt tank  ss_hot level (dB)  ss_hot S11 (dB)  ss_hot tank  ff_cold level (dB)  ff_cold S11 (dB)  ff_cold tank
=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
0          17.40          -5.6         2        16.30              -6.6             1            18.22               -4.7              3
1          17.17          -8.6         2        15.90              -11.1            1            18.09               -6.6              3
2          16.80          -13.1        2        15.29              -19.6            1            17.88               -9.1              3
3          16.31          -20.9        2        14.57              -14.0            1            17.57               -12.1             3
4          15.75          -16.5        2        13.81              -10.4            1            17.18               -15.7             3
5          15.08          -11.9        2        12.93              -8.0             1            16.72               -18.7             3
6          14.44          -9.4         2        12.12              -6.5             1            16.27               -14.5             3
7          13.82          -7.9         2        11.37              -5.5             1            15.80               -11.9             3
=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
