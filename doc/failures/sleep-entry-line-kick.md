# The held DAC line moves by 17 mV as the core enters sleep

While pd is high, vbp_dac is held on the gate capacitance of the 93 DAC units, and the link from the diode Mdac to the line opens when the CTAT leaf's node asleep rises. In a hand-run copy of the sleep bench's deck on commit b51708a at tt (code 32), vbp_dac fell by 6.7 mV within 6 ns of the rise of pd and then rose to 16.8 mV above its awake value 1.5 us into the sleep. In weak inversion, where the units run, 17 mV is about a third of their current.

Two things move the line. The steering switches open as soon as pd_b falls, while asleep reaches the link's threshold only about 2 ns later, so the diode still drives the line while the sum current collapses. Then the unit drains, freed by the open steering switches, are charged to vdd by the units themselves over about 0.2 us. The units go from saturation to zero Vds, which changes the channel charge under the held gates, and the floating line follows. That part should reverse on wake, when the drains return, but the first does not, and the held value then starts from the wrong place.

Not yet mended. The link should open before the steering switches (asleep set straight from pd, and the steering gated by asleep in place of pd_b), and the drains should be held near their awake voltage in sleep, or the coupling cancelled by the order of the edges on wake.

The DAC line is no longer held (failure note sleep-search-from-sleep), so this
kick is gone with it. vbc and vcn are still held.
