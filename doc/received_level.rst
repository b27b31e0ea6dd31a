.. Written by make received (python3 -m lna.received) at commit 15d437e on 2026-12-25. Do not edit.

Received level against the C_ex code
====================================

This table comes from held-code ``sp`` runs at commit 15d437e, one a corner::

    signoff sim signoff/lna.toml sp --corner CORNER --at cex_code=0,1,2,3,4,5,6,7 --samples 0 -j 2

The level is the differential output against the source's open-circuit voltage at 2.44 GHz. S11 is the worst point from 2.40 to 2.48 GHz, and the tank column gives the tank code that the search chose at each held C_ex code. The code with the least worst-case S11 is 3 at tt, 2 at ss_hot and 4 at ff_cold.

=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
C_ex code  tt level (dB)  tt S11 (dB)  tt tank  ss_hot level (dB)  ss_hot S11 (dB)  ss_hot tank  ff_cold level (dB)  ff_cold S11 (dB)  ff_cold tank
=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
0          17.64          -6.3         2        16.54              -7.4             1            18.49               -5.4              3
1          17.32          -9.7         2        16.05              -12.5            1            18.28               -7.6              3
2          16.88          -15.1        2        15.37              -18.3            1            18.00               -10.5             3
3          16.35          -21.0        2        14.61              -12.5            1            17.64               -14.2             3
4          15.76          -14.7        2        13.82              -9.6             1            17.21               -19.0             3
5          15.07          -11.0        2        12.94              -7.5             1            16.71               -16.6             3
6          14.42          -8.8         2        12.13              -6.2             1            16.23               -13.0             3
7          13.80          -7.5         2        11.39              -5.3             1            15.75               -10.9             3
=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
