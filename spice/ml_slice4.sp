* Four match-line slices for words 0 to 3, the drawn block
.subckt ml_slice4 ml0 ml1 ml2 ml3 az az_n kick pre_n lat lat_n awake match0 match1 match2 match3 vddp vdd vss
X0 ml0 az az_n kick pre_n lat lat_n awake match0 vddp vdd vss ml_slice_core
X1 ml1 az az_n kick pre_n lat lat_n awake match1 vddp vdd vss ml_slice_core
X2 ml2 az az_n kick pre_n lat lat_n awake match2 vddp vdd vss ml_slice_core
X3 ml3 az az_n kick pre_n lat lat_n awake match3 vddp vdd vss ml_slice_core
.ends ml_slice4
