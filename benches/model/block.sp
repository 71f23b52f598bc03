* Buscam model bench: {{title}}

.include {{header}}
.include {{netlist}}
{{options}}

* evaluate-phase levels: auto-zero open, kick plate high, precharge off, latch transparent;
* dsup raises the supply
Vsupply vddp 0 {vdd+dsup}
Vcells vdd 0 {vdd+dsup}
Vaz az 0 0
Vaz_n az_n vddp 0
Vkick kick vddp 0
Vpre_n pre_n vddp 0
Vlat lat vddp 0
Vlat_n lat_n 0 0
Rawake vdd awake 2k
.param dsup=0

* the match line, held by its source, is the noise input
Vml ml 0 dc {vdd} ac 1
Xdrawn ml0 ml ml2 ml3 az az_n kick pre_n lat lat_n awake match0 match match2 match3 vddp vdd 0 ml_slice4
Cword_ml0 ml0 0 34f
Cword_ml2 ml2 0 34f
Cword_ml3 ml3 0 34f
Cmatch0 match0 0 10f
Cmatch match 0 10f
Cmatch2 match2 0 10f
Cmatch3 match3 0 10f

* the floating sense input set from a source through a choke, a short at DC and open in the
* noise band; with the input it resonates near 20 kHz, far below the band
Vbias bias 0 {{vbias}}
Lbias bias {{sense}} 1k

{{control}}
.end
