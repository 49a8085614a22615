# Comparator off current at the fast corner

With cal_en low, the first comparator drew 61 nA at ff, 85 C and 1.32 V. The divider switch (one NMOS of W 10u) leaked 37 nA with the whole supply across it, the tail switch 13 nA and the two output inverters 10 nA. The kit's lv NMOS leaks least at minimum L because of its halo implant, so a longer switch is worse.

Two stacked switches of W 16u keep the ratio error under 0.06% and leak 15 nA. A third in series, at W 24u to hold the ratio, did not lower it, and a source-side tail switch saved only 2 nA. The gain stage has a footer and a pull-up on outb, and the tail is also cut at its gate. The off current is 0.6 nA at tt, 0.3 nA at slow and 29 nA at fast, of which 15 nA is the divider switch and 10 nA the tail switch.
