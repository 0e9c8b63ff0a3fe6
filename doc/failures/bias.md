# bias

## Start-up injector left half on

The first start-up sensed the PTAT gate node with a minimum-length NMOS. At l=0.13u its threshold is far above the 0.2 to 0.3 V on that node, so the weak pull-up won and the injector kept feeding the PTAT core (kick node at 0.35 to 0.7 V). The output then depended on the injector and Icp R1 spread by a factor of 2.1. We made the sense device 8u/1u, which holds the kick node below 20 mV at every corner, and the spread fell to 1.15.

Run: schematic operating point of the reference into four 2u/1u diodes at tt, ss, ff, ss at -40 C and ff at 105 C with 1.14 V.
