# robeh_store: the output storage

10 pF of MIM from VOUT to VSS: six plates of 28.87 x 28.87 um, 1.667 pF each at typ (8.9 to
11.3 pF over the cap corners). 10 pF x the 150 mV of hysteresis is 1.5 pC of reserve, so one
closing holds for a load capacitance up to about 1.5 pF by charge sharing alone; with the
detector's opening delay the start-up closes once onto more (datasheet, Load capacitance). The
bottom plates are on VSS, so their parasitic to the substrate is shorted.

Drawn by layout/robeh_store.tcl (`make layout`): the kit's generator draws the plates as one
3 x 2 array; the bottom plates are merged into one metal-3 plane on VSS over a p-tap, and a
metal-4 bar joins the columns' top plates (VOUT). Its own configuration, signoff/store.toml,
runs DRC, LVS and the storecap row (the extraction's capacitance against the schematic, 0 to
6 %: Magic adds about 469 fF on VOUT, most of it the top plates' metal 4 over the bottom plates).

![robeh_store layout](robeh_store_layout.png)
