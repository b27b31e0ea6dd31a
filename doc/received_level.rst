.. Written by make received (python3 -m lna.received) at commit 908c334 on 2026-12-25. Do not edit.

Received level against the C_ex code
====================================

This table comes from held-code ``sp`` runs at commit 908c334, one a corner::

    signoff sim signoff/lna.toml sp --corner CORNER --at cex_code=0,1,2,3,4,5,6,7 --samples 0 -j 2

The level is the differential output against the source's open-circuit voltage at 2.44 GHz. S11 is the worst point from 2.40 to 2.48 GHz, and the tank column gives the tank code that the search chose at each held C_ex code. The code with the least worst-case S11 is 3 at tt, 2 at ss_hot and 5 at ff_cold.

=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
C_ex code  tt level (dB)  tt S11 (dB)  tt tank  ss_hot level (dB)  ss_hot S11 (dB)  ss_hot tank  ff_cold level (dB)  ff_cold S11 (dB)  ff_cold tank
=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
0          17.53          -5.5         2        16.49              -6.4             1            18.32               -4.7              3
1          17.30          -8.5         2        16.09              -10.9            1            18.18               -6.6              3
2          16.93          -12.9        2        15.49              -19.2            1            17.96               -9.1              3
3          16.44          -20.3        2        14.77              -14.3            1            17.64               -12.1             3
4          15.89          -16.9        2        14.01              -10.6            1            17.25               -15.7             3
5          15.22          -12.1        2        13.13              -8.1             1            16.79               -18.3             3
6          14.59          -9.6         2        12.32              -6.6             1            16.33               -14.3             3
7          13.97          -8.0         2        11.57              -5.6             1            15.87               -11.8             3
=========  =============  ===========  =======  =================  ===============  ===========  ==================  ================  ============
