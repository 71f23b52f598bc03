* Clock gate in power-down and wake: clk_buf driving the sequencer (d_cosim)

.include $ROOT/spice/buscam_seq_cosim.sp

.csparam vhalf={vdd/2}
.csparam vquarter={vdd/4}
.csparam vsupply={vdd}

* supply through 1 Ohm
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 1

* clock through 50 Ohm, 200 ps edges, 100 MHz: rising at 10 ns steps, falling 5 ns later
Vclk clk_src 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 4.8n 10n)
Rclk clk_src clk_pin 50

* reset with sleep high, released 1 ns after the edge at 20 ns
Vrst_n rst_n_src 0 pwl(0 0 21.0n 0 21.2n {vdd})
Rrst_n rst_n_src rst_n 50

* sleep, changing 1 ns after a clock pin edge
* 51-56 ns: low inside one cycle (after the edge at 50, back before the edge at 60)
* 101-111 ns: low across the edge at 110, which samples it
* 191 ns: clean wake, edge 1 at 200, edge 2 at 210, first search at 220
Vsleep sleep_src 0 pwl(0 {vdd} 51.0n {vdd} 51.2n 0 56.0n 0 56.2n {vdd}
+ 101.0n {vdd} 101.2n 0 111.0n 0 111.2n {vdd} 191.0n {vdd} 191.2n 0)
Rsleep sleep_src sleep 50

* idle operands, each pin through 50 Ohm
Vlow low 0 0
Rop0 low op0 50
Rop1 low op1 50
Raddr0 low addr0 50
Raddr1 low addr1 50
Raddr2 low addr2 50
Rdata0 low data0 50
Rdata1 low data1 50
Rdata2 low data2 50
Rdata3 low data3 50
Rdata4 low data4 50
Rdata5 low data5 50
Rdata6 low data6 50
Rdata7 low data7 50
Rdata8 low data8 50
Rdata9 low data9 50
Rdata10 low data10 50
Rdata11 low data11 50
Rdata12 low data12 50
Rdata13 low data13 50
Rdata14 low data14 50
Rdata15 low data15 50
Rcare0 low care0 50
Rcare1 low care1 50
Rcare2 low care2 50
Rcare3 low care3 50
Rcare4 low care4 50
Rcare5 low care5 50
Rcare6 low care6 50
Rcare7 low care7 50
Rcare8 low care8 50
Rcare9 low care9 50
Rcare10 low care10 50
Rcare11 low care11 50
Rcare12 low care12 50
Rcare13 low care13 50
Rcare14 low care14 50
Rcare15 low care15 50
Rkey0 low key0 50
Rkey1 low key1 50
Rkey2 low key2 50
Rkey3 low key3 50
Rkey4 low key4 50
Rkey5 low key5 50
Rkey6 low key6 50
Rkey7 low key7 50
Rkey8 low key8 50
Rkey9 low key9 50
Rkey10 low key10 50
Rkey11 low key11 50
Rkey12 low key12 50
Rkey13 low key13 50
Rkey14 low key14 50
Rkey15 low key15 50
Rkcare0 low kcare0 50
Rkcare1 low kcare1 50
Rkcare2 low kcare2 50
Rkcare3 low kcare3 50
Rkcare4 low kcare4 50
Rkcare5 low kcare5 50
Rkcare6 low kcare6 50
Rkcare7 low kcare7 50
Rkcare8 low kcare8 50
Rkcare9 low kcare9 50
Rkcare10 low kcare10 50
Rkcare11 low kcare11 50
Rkcare12 low kcare12 50
Rkcare13 low kcare13 50
Rkcare14 low kcare14 50
Rkcare15 low kcare15 50

* clock buffer and sequencer
Xbuf clk_pin sleep run clk vdd 0 clk_buf
Xseq clk rst_n sleep op0 op1 addr0 addr1 addr2 data0 data1 data2 data3 data4 data5 data6 data7 data8
+ data9 data10 data11 data12 data13 data14 data15 care0 care1 care2 care3 care4 care5 care6 care7
+ care8 care9 care10 care11 care12 care13 care14 care15 key0 key1 key2 key3 key4 key5 key6 key7 key8
+ key9 key10 key11 key12 key13 key14 key15 kcare0 kcare1 kcare2 kcare3 kcare4 kcare5 kcare6 kcare7
+ kcare8 kcare9 kcare10 kcare11 kcare12 kcare13 kcare14 kcare15 eval wen key_q0 key_q1 key_q2 key_q3
+ key_q4 key_q5 key_q6 key_q7 key_q8 key_q9 key_q10 key_q11 key_q12 key_q13 key_q14 key_q15 kcare_q0
+ kcare_q1 kcare_q2 kcare_q3 kcare_q4 kcare_q5 kcare_q6 kcare_q7 kcare_q8 kcare_q9 kcare_q10
+ kcare_q11 kcare_q12 kcare_q13 kcare_q14 kcare_q15 data_q0 data_q1 data_q2 data_q3 data_q4 data_q5
+ data_q6 data_q7 data_q8 data_q9 data_q10 data_q11 data_q12 data_q13 data_q14 data_q15 care_q0
+ care_q1 care_q2 care_q3 care_q4 care_q5 care_q6 care_q7 care_q8 care_q9 care_q10 care_q11 care_q12
+ care_q13 care_q14 care_q15 wl_req0 wl_req1 wl_req2 wl_req3 wl_req4 wl_req5 wl_req6 wl_req7 wake1
+ wake2 awake ready run vdd 0 buscam_seq_cosim

* loads: the sequencer's clk net, and the next stages of the checked outputs
Cclk clk 0 50f
* header gate drivers, trickle and main stage
Cwake1 wake1 0 3f
Cwake2 wake2 0 6f
* eight isolation NANDs
Cawake awake 0 12f
* macro pin
Cready ready 0 10f

.control
set num_threads=1
* every vector is kept
tran 5p 250n
* comparisons as gt and lt: a bare > in a control line redirects its output
let gate_errors = 0

* clock stopped after reset (22-50 ns)
* A swing above a quarter of vdd counts as toggling, stricter than the sequencer's vdd/2 input.
meas tran clk_reset max v(clk) from=22n to=50n
let gate_errors = gate_errors + (clk_reset gt vquarter)

* low inside one cycle: nothing may wake, the clock stays stopped (58-100 ns)
meas tran clk_short max v(clk) from=58n to=100n
let gate_errors = gate_errors + (clk_short gt vquarter)
meas tran w1_short max v(wake1) from=50n to=100n
meas tran run_short max v(run) from=50n to=100n
let gate_errors = gate_errors + (w1_short gt vhalf) + (run_short gt vhalf)

* low sampled at 110 ns: wake1 and run rise, then entry completes
meas tran w1_sampled find v(wake1) at=115n
meas tran run_sampled find v(run) at=115n
let gate_errors = gate_errors + (w1_sampled lt vhalf) + (run_sampled lt vhalf)
meas tran clk_held max v(clk) from=152n to=190n
let gate_errors = gate_errors + (clk_held gt vquarter)
meas tran w1_end find v(wake1) at=190n
meas tran w2_end find v(wake2) at=190n
meas tran run_end find v(run) at=190n
let gate_errors = gate_errors + (w1_end gt vhalf) + (w2_end gt vhalf) + (run_end gt vhalf)

* clean wake: wake1 and run at edge 1 (200 ns), wake2 and ready at edge 2 (210 ns)
meas tran w1_before find v(wake1) at=199n
meas tran run_before find v(run) at=199n
meas tran w1_edge1 find v(wake1) at=205n
meas tran run_edge1 find v(run) at=205n
meas tran w2_edge1 find v(wake2) at=209n
meas tran rdy_edge1 find v(ready) at=209n
meas tran w2_edge2 find v(wake2) at=215n
meas tran rdy_edge2 find v(ready) at=215n
let gate_errors = gate_errors + (w1_before gt vhalf) + (run_before gt vhalf)
let gate_errors = gate_errors + (w1_edge1 lt vhalf) + (run_edge1 lt vhalf)
let gate_errors = gate_errors + (w2_edge1 gt vhalf) + (rdy_edge1 gt vhalf)
let gate_errors = gate_errors + (w2_edge2 lt vhalf) + (rdy_edge2 lt vhalf)

* clean wake: clk follows the pin from edge 1 on, high after each rising edge and low after each falling one
meas tran clk_off1 find v(clk) at=197n
let gate_errors = gate_errors + (clk_off1 gt vquarter)
meas tran clk_hi1 find v(clk) at=202n
meas tran clk_lo1 find v(clk) at=207n
meas tran clk_hi2 find v(clk) at=212n
meas tran clk_lo2 find v(clk) at=217n
meas tran clk_hi3 find v(clk) at=222n
meas tran clk_lo3 find v(clk) at=227n
meas tran clk_hi4 find v(clk) at=232n
meas tran clk_lo4 find v(clk) at=237n
meas tran clk_hi5 find v(clk) at=242n
meas tran clk_lo5 find v(clk) at=247n
let gate_errors = gate_errors + (clk_hi1 lt vhalf) + (clk_hi2 lt vhalf) + (clk_hi3 lt vhalf) + (clk_hi4 lt vhalf) + (clk_hi5 lt vhalf)
let gate_errors = gate_errors + (clk_lo1 gt vhalf) + (clk_lo2 gt vhalf) + (clk_lo3 gt vhalf) + (clk_lo4 gt vhalf) + (clk_lo5 gt vhalf)

* clk_in to clk, rising, on the running clock at 230 ns
* A failed meas keeps its old value, so start from a mark.
let t_pin = -1
let t_clk = -1
meas tran t_pin when v(clk_pin)=vhalf rise=1 from=229n to=232n
meas tran t_clk when v(clk)=vhalf rise=1 from=229n to=232n
let clk_delay_ps = (t_clk - t_pin) * 1e12
if t_pin lt 0
  let gate_errors = gate_errors + 1
end
if t_clk lt 0
  let gate_errors = gate_errors + 1
end

* input stage with the clock stopped: supply charge over four pin cycles (60-100 ns)
meas tran q_stopped integ i(Vsupply) from=60n to=100n
let input_switched_ff = -q_stopped / 4 / vsupply * 1e15

echo "gate_errors = $&gate_errors"
echo "clk_delay_ps = $&clk_delay_ps"
echo "input_switched_ff = $&input_switched_ff"
.endc
.end
