Mirror copy-error bench
* Written by benches/mirror_deck.tcl from sweeps/mirror.tcl; do not edit.
* Each mirror copies its design current with every output held at 0.9 V
* (NMOS) or VDD - 0.9 V (PMOS). The cascode gates follow the input node
* 0.2 V away, except in the block's mirrors, whose cascode gates sit on
* the block's own diode at its current. Each amplifier tail is biased by
* a diode of its own size. Each output prints a line
* 'copy: CELL OUTPUT ERROR', with ERROR
* = abs(100 (Iout / (ratio Iin) - 1)) at the operating point, and
* benches/mirror_post.tcl prints the worst output of each cell as
* error_pct. rout_mohm is an rgc output's small-signal resistance at
* 10 Hz, measured one output at a time.

Vdd vdd 0 {vdd}

* mirror_n_min, input 5.6e-06 A, ratio 1
Iin1 vdd in1 5.6e-06
Evc1 vc1 x1 in1 0 1
Vvc1 x1 0 0.2
Vm1 out1 o1 0
Vo1 o1 0 dc 0.9 ac 0
X1 in1 out1 vc1 0 0 mirror_n_min

* mirror_n_cas, input 8e-06 A, ratio 1
Iin2 vdd in2 8e-06
Evc2 vc2 x2 in2 0 1
Vvc2 x2 0 0.2
Vm2 out2 o2 0
Vo2 o2 0 dc 0.9 ac 0
X2 in2 out2 vc2 0 0 mirror_n_cas

* mirror_p_cas8, input 4e-07 A, ratio 8
Iin3 in3 0 4e-07
Evc3 vc3 x3 in3 0 1
Vvc3 x3 0 -0.2
Vm3 out3 o3 0
Vo3 o3 0 dc {vdd - 0.9} ac 0
X3 in3 out3 vc3 vdd vdd mirror_p_cas8

* mirror_p_wide, input 4e-06 A, ratio 2
Iin4 in4 0 4e-06
Evc4 vc4 x4 in4 0 1
Vvc4 x4 0 -0.2
Vm4 out4 o4 0
Vo4 o4 0 dc {vdd - 0.9} ac 0
X4 in4 out4 vc4 vdd vdd mirror_p_wide

* mirror_n_rgc8, input 4e-06 A, ratio 8
Iin5 vdd in5 4e-06
Evc5 vc5 x5 in5 0 1
Vvc5 x5 0 0.2
Vm5 out5 o5 0
Vo5 o5 0 dc 0.9 ac 1
Xbias5 vb5 vb5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
Ib5 vb5 0 5e-07
X5 in5 out5 vc5 vb5 vdd 0 0 mirror_n_rgc8

* mirror_p_rgc1, input 1.6e-06 A, ratio 1
Iin6 in6 0 1.6e-06
Evc6 vc6 x6 in6 0 1
Vvc6 x6 0 -0.2
Vm6 out6 o6 0
Vo6 o6 0 dc {vdd - 0.9} ac 1
Xbias6 vb6 vb6 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16
Ib6 vdd vb6 5e-07
X6 in6 out6 vc6 vb6 0 vdd vdd mirror_p_rgc1

* mirror_n_rgc51, input 4e-06 A, ratio 5, second output 1
Iin7 vdd in7 4e-06
Evc7 vc7 x7 in7 0 1
Vvc7 x7 0 0.2
Vm7 out7 o7 0
Vo7 o7 0 dc 0.9 ac 1
Vmb7 outb7 ob7 0
Vob7 ob7 0 dc 0.9 ac 0
Xbias7 vb7 vb7 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2
Ib7 vb7 0 5e-07
X7 in7 out7 outb7 vc7 vb7 vdd 0 0 mirror_n_rgc51

* mirror_p_cas51, input 4e-06 A, ratio 5, second output 1
Iin8 in8 0 4e-06
Evc8 vc8 x8 in8 0 1
Vvc8 x8 0 -0.2
Vm8 out8 o8 0
Vo8 o8 0 dc {vdd - 0.9} ac 0
Vmb8 outb8 ob8 0
Vob8 ob8 0 dc {vdd - 0.9} ac 0
X8 in8 out8 outb8 vc8 vdd vdd mirror_p_cas51

* mirror_n_reach, input 2e-06 A, ratio 6
Iin9 vdd in9 2e-06
Evc9 vc9 x9 in9 0 1
Vvc9 x9 0 0.2
Vm9 out9 o9 0
Vo9 o9 0 dc 0.9 ac 0
X9 in9 out9 vc9 0 0 mirror_n_reach

* mirror_p_reach, input 8e-07 A, ratio 6
Iin10 in10 0 8e-07
Evc10 vc10 x10 in10 0 1
Vvc10 x10 0 -0.2
Vm10 out10 o10 0
Vo10 o10 0 dc {vdd - 0.9} ac 0
X10 in10 out10 vc10 vdd vdd mirror_p_reach

* mirror_block_nrgc, input 7.5e-06 A, ratio 6, second output 1
Iin11 vdd in11 7.5e-06
Xvc11 vc11 vc11 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=8
Ivc11 vdd vc11 5e-07
Vm11 out11 o11 0
Vo11 o11 0 dc 0.9 ac 1
Vmb11 outb11 ob11 0
Vob11 ob11 0 dc 0.9 ac 0
Xbias11 vb11 vb11 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=2
Ib11 vb11 0 1.25e-07
X11 in11 out11 outb11 vc11 vb11 vdd 0 mirror_block_nrgc

* mirror_block_pcas, input 7.5e-06 A, ratio 6
Iin12 in12 0 7.5e-06
Xvc12 vc12 vc12 vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=8
Ivc12 vc12 0 5e-07
Vm12 out12 o12 0
Vo12 o12 0 dc {vdd - 0.9} ac 0
X12 in12 out12 vc12 vdd mirror_block_pcas

.control
set noaskquit
op
let held1 = -1 * i(Vm1)
let held2 = -1 * i(Vm2)
let held3 = 1 * i(Vm3)
let held4 = 1 * i(Vm4)
let held5 = -1 * i(Vm5)
let held6 = 1 * i(Vm6)
let held7 = -1 * i(Vm7)
let heldb7 = -1 * i(Vmb7)
let held8 = 1 * i(Vm8)
let heldb8 = 1 * i(Vmb8)
let held9 = -1 * i(Vm9)
let held10 = 1 * i(Vm10)
let held11 = -1 * i(Vm11)
let heldb11 = -1 * i(Vmb11)
let held12 = 1 * i(Vm12)
ac lin 1 10 10
let error1 = abs(100 * (op1.held1 / (1 * 5.6e-06) - 1)) + 0
let current1 = op1.held1 * 1e6
echo "copy: mirror_n_min out $&error1"
echo "iout_ua = $&current1"
let error2 = abs(100 * (op1.held2 / (1 * 8e-06) - 1)) + 0
let current2 = op1.held2 * 1e6
echo "copy: mirror_n_cas out $&error2"
echo "iout_ua = $&current2"
let error3 = abs(100 * (op1.held3 / (8 * 4e-07) - 1)) + 0
let current3 = op1.held3 * 1e6
echo "copy: mirror_p_cas8 out $&error3"
echo "iout_ua = $&current3"
let error4 = abs(100 * (op1.held4 / (2 * 4e-06) - 1)) + 0
let current4 = op1.held4 * 1e6
echo "copy: mirror_p_wide out $&error4"
echo "iout_ua = $&current4"
let rout5 = -1 / real(i(Vm5)) / 1e6
let error5 = abs(100 * (op1.held5 / (8 * 4e-06) - 1)) + 100 * (rout5 le 0)
let current5 = op1.held5 * 1e6
echo "copy: mirror_n_rgc8 out $&error5"
echo "iout_ua = $&current5"
echo "rout_mohm = $&rout5"
let rout6 = -1 / real(i(Vm6)) / 1e6
let error6 = abs(100 * (op1.held6 / (1 * 1.6e-06) - 1)) + 100 * (rout6 le 0)
let current6 = op1.held6 * 1e6
echo "copy: mirror_p_rgc1 out $&error6"
echo "iout_ua = $&current6"
echo "rout_mohm = $&rout6"
let rout7 = -1 / real(i(Vm7)) / 1e6
let error7 = abs(100 * (op1.held7 / (5 * 4e-06) - 1)) + 100 * (rout7 le 0)
let current7 = op1.held7 * 1e6
echo "copy: mirror_n_rgc51 out $&error7"
echo "iout_ua = $&current7"
echo "rout_mohm = $&rout7"
let error8 = abs(100 * (op1.held8 / (5 * 4e-06) - 1)) + 0
let current8 = op1.held8 * 1e6
echo "copy: mirror_p_cas51 out $&error8"
echo "iout_ua = $&current8"
let error9 = abs(100 * (op1.held9 / (6 * 2e-06) - 1)) + 0
let current9 = op1.held9 * 1e6
echo "copy: mirror_n_reach out $&error9"
echo "iout_ua = $&current9"
let error10 = abs(100 * (op1.held10 / (6 * 8e-07) - 1)) + 0
let current10 = op1.held10 * 1e6
echo "copy: mirror_p_reach out $&error10"
echo "iout_ua = $&current10"
let rout11 = -1 / real(i(Vm11)) / 1e6
let error11 = abs(100 * (op1.held11 / (6 * 7.5e-06) - 1)) + 100 * (rout11 le 0)
let current11 = op1.held11 * 1e6
echo "copy: mirror_block_nrgc out $&error11"
echo "iout_ua = $&current11"
echo "rout_mohm = $&rout11"
let error12 = abs(100 * (op1.held12 / (6 * 7.5e-06) - 1)) + 0
let current12 = op1.held12 * 1e6
echo "copy: mirror_block_pcas out $&error12"
echo "iout_ua = $&current12"
alter @Vo7[acmag] = 0
alter @Vob7[acmag] = 1
alter @Vo11[acmag] = 0
alter @Vob11[acmag] = 1
ac lin 1 10 10
let routb7 = -1 / real(i(Vmb7)) / 1e6
let errorb7 = abs(100 * (op1.heldb7 / (1 * 4e-06) - 1)) + 100 * (routb7 le 0)
let currentb7 = op1.heldb7 * 1e6
echo "copy: mirror_n_rgc51 out2 $&errorb7"
echo "iout_ua = $&currentb7"
echo "rout_mohm = $&routb7"
let errorb8 = abs(100 * (op1.heldb8 / (1 * 4e-06) - 1)) + 0
let currentb8 = op1.heldb8 * 1e6
echo "copy: mirror_p_cas51 out2 $&errorb8"
echo "iout_ua = $&currentb8"
let routb11 = -1 / real(i(Vmb11)) / 1e6
let errorb11 = abs(100 * (op1.heldb11 / (1 * 7.5e-06) - 1)) + 100 * (routb11 le 0)
let currentb11 = op1.heldb11 * 1e6
echo "copy: mirror_block_nrgc out2 $&errorb11"
echo "iout_ua = $&currentb11"
echo "rout_mohm = $&routb11"
.endc
.end
