* Match-line slice: one slice core with the wiring of a drawn slice
.subckt ml_slice ml az az_n kick pre_n lat lat_n awake match vddp vdd vss
X1 ml az az_n kick pre_n lat lat_n awake match vddp vdd vss ml_slice_core

* wiring of slice 1 of the extracted ml_slice4 (signoff extract, capacitance only), lumped to vss
* except where it couples the sense input to the ML or the kick plate, which acts on the threshold;
* core nets reached by their flattened names
* Csense holds the 1.6 fF to the sense inputs of slices 0 and 2, from the metal-5 top plates'
* sidewalls 4.4 um apart.
Cml ml vss 14.2f
Csense x1.sense vss 5.7f
Csense_ml x1.sense ml 2.4f
Csense_plate x1.sense x1.plate 0.4f
Csense_out x1.sense_out vss 1.0f
Cplate x1.plate vss 1.8f
Chit x1.hit vss 1.9f
Cmatch match vss 1.1f
.ends ml_slice
