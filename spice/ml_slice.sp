* Match-line slice: one slice core with its estimated wire loads
.subckt ml_slice ml az az_n kick pre_n lat lat_n awake match vddp vdd vss
X1 ml az az_n kick pre_n lat lat_n awake match vddp vdd vss ml_slice_core

* wire loads at 0.2 fF/um; core nets reached by their flattened names
* ml inside the slice, 10 um
Cml ml vss 2f
* sense input over the Cc array to the inverter, 8 um
Csense x1.sense vss 1.6f
* inverter output to the switch and latch, 6 um
Csense_out x1.sense_out vss 1.2f
* kick plate, 3 um
Cplate x1.plate vss 0.6f
* latch node to the isolation gate, 5 um
Chit x1.hit vss 1f
* match to the slice edge, 5 um
Cmatch match vss 1f
.ends ml_slice
