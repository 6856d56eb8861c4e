# Co-simulation of the fractional path

Analog decks run the fractional path as RTL through ngspice's d_cosim on Icarus (simulation="ivlng"). The logic is compiled once per channel into build/cosim/ from rtl/ and the wrapper benches/cosim/gincolt_frac_cosim.sv, whose F, G and integer mode are fixed at build time. Inside the deck, clk_ref and rst_n reach the logic through an adc_bridge, and the outputs return through a dac_bridge and a 1 kOhm source resistance to the block inputs.

## Deck lines

A deck needs these lines, with the channel's file named in sim_args. Node names left of the bridges are the deck's own (clk_ref is the ref_buffer output in the full loop).

```
.param vdd=1.8

abridge_in [clk_ref rst_n] [clk_ref_d rst_n_d] frac_in
.model frac_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

afrac [clk_ref_d rst_n_d]
+ [s1_d s0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] frac_logic
.model frac_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/frac_18p37.vvp"] delay=1.5n

abridge_out [s1_d s0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [s1_x s0_x code9_x code8_x code7_x code6_x code5_x code4_x code3_x code2_x code1_x code0_x] frac_out
.model frac_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)

rs1 s1_x s1 1k
rs0 s0_x s0 1k
rcode9 code9_x code9 1k
...
rcode0 code0_x code0 1k
```

ivlng maps the d_cosim input vector onto the top module's input ports in declaration order and the output vector onto its output ports in declaration order, inputs and outputs counted separately. The wrapper declares clk_ref, rst_n, then s1, s0, code9 down to code0, each one bit wide, so the vectors above match it bit for bit. A port wider than one bit would take consecutive vector entries MSB first.

The .vvp path is relative to the project's root and written through $ROOT, which signoff replaces with the root and links into the run folder. A deck run by hand must have $ROOT replaced first, as `make -f mk/rtl.mk cosim-smoke` does with sed.

## Timing

Every bridge delay is set, because XSPICE bridges default to 1 ns. The d_cosim delay of 1.5 ns models the 1 to 2 ns clock-to-output time of the logic. In benches/cosim_smoke.sp every output crosses VDD/2 1.558 ns after clk_ref does, which leaves more than 8 ns before the next divider edge. The adc_bridge adds up to one time step of jitter to clk_ref as the logic sees it, which moves the outputs by the same amount and nothing else.

After rst_n rises, the first two clk_ref edges release the synchroniser and the third is the first active edge, with the accumulator at 0. At that edge s is the carry of 0 + F and the code is 0.

## Channels and make targets

mk/rtl.mk is included by the top Makefile and also works alone (`make -f mk/rtl.mk TARGET`).

| Target | N | F | G by default |
|---|---|---|---|
| build/cosim/frac_18p2.vvp | 18.2 | 13107 | 35165 |
| build/cosim/frac_18p37.vvp | 18.37 | 24248 | 34839 |
| build/cosim/frac_18p6.vvp | 18.6 | 39322 | 34409 |
| build/cosim/frac_18p99.vvp | 18.99 | 64881 | 33702 |
| build/cosim/integer_19.vvp | 19.0 | integer mode | 33684 |

Any build/cosim/frac_18pXX.vvp can be made, with F = round((N - 18)·65536). The default G is round(64·Tvco/LSB) with Tvco = 10 ns/N.

| Variable | Default | Meaning |
|---|---|---|
| G | empty | gain word for every channel built in this call, otherwise the default above |
| DTC_LSB_PS | 1.0 | DTC LSB in ps for the default G |
| COSIM_CHANNELS | the five above | what rtl-cosim builds |

| Target | Does |
|---|---|
| rtl-cosim | builds every channel in COSIM_CHANNELS |
| rtl-synth-check | read_slang and synth of gincolt_frac with Yosys, log in build/rtl/ |
| rtl-test | python3 -m pytest -q tests/test_rtl.py |
| cosim-smoke | runs benches/cosim_smoke.sp in build/cosim/smoke/ |

The parameters of each channel are kept in build/cosim/NAME.args, which is rewritten only when they change, so a new G rebuilds the .vvp.

## Hazards

Only one ivlng instance can run in an ngspice process, and only once. A second d_cosim instance or a second tran in the same process reports "This VVP simulation has already run and can not be reused", and its outputs then stay where they were. Runs that need two transients (with and without a phase step, for example) must be two ngspice processes.

ngspice lowers the case of the path in sim_args, and Icarus then reports "Unable to open input file" while ngspice still exits 0. Keep channel names in lower case, and run a hand deck from a path without capitals.

ivlng sets the logic's inputs before the Verilog processes wait on them, so a reset that is already low at time zero gives no edge, and the flops stayed x behind outputs that d_cosim showed as 0. The wrapper therefore applies a 1 ps power-on reset of its own at time zero. A deck may tie rst_n to VDD from the start, and the logic then runs from the third clk_ref edge.
