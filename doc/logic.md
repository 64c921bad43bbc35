# Receiver logic

The logic takes the eight ping-pong banks of the four sub-lanes, turns each thermometer code into a 3-bit code, and decides a 16-bit word per clk_word period with a loop-unrolled DFE. A register block on clk_word holds the VTC trims, the clock delay code, the sixteen DFE thresholds and the mode. The training sequencer, the PRBS-15 checker and the calibration loops are not in this cut. Their flags in the status register read zero.

The RTL is in `rtl/`, one module a file, with `hebtime_rx_logic` on top.

| Port | Dir | Width | Meaning |
|---|---|---|---|
| clk_capture | in | 1 | 200 MHz (clk200), rising edges aligned with clk_word |
| clk_word | in | 1 | 100 MHz (clk100) |
| rst_n | in | 1 | asynchronous assertion, released on the second edge of each clock |
| bank_a, bank_b | in | 28 | `bank_a[7k + i]` is a_i of sub-lane k, likewise for B |
| reg_addr, reg_wdata, reg_we | in | 6, 16, 1 | register write on the rising clk_word edge |
| reg_rdata | out | 16 | register read, combinational from reg_addr |
| trim | out | 20 | `trim[5k + j]` is trim_j of sub-lane k |
| ramp_range | out | 8 | `ramp_range[2k +: 2]` is the ramp range of sub-lane k (range0 is the lower bit) |
| delay | out | 6 | clock delay code, d0 is bit 0 |
| level_shift | out | 2 | bit 0 lvl_up, bit 1 lvl_dn |
| cal_en | out | 1 | VTC inputs tied to vref |
| data, data_valid | out | 16, 1 | decided word, bit 0 the oldest |
| status | out | 8 | see the status table |

## Capture and bit order

The A banks are captured on the rising edge of clk_capture and the B banks on its falling edge, so each half has its own 5 UI window. An A capture and the B capture after it are eight consecutive bits, A first. The pairs move on the falling edge, and at every clk_word edge the word register takes the last two of them.

| Word bits | Bank | Captured on |
|---|---|---|
| 3:0 | A | the clk_capture rising edge aligned with the previous clk_word edge |
| 7:4 | B | the falling edge after it |
| 11:8 | A | the rising edge half-way through the word period |
| 15:12 | B | the falling edge before this clk_word edge |

Bit 4n + k of the stream is sampled by sub-lane k, and `data[0]` is the oldest bit. The word boundary follows from the clk_word edges alone, so it is the same after every reset. The clk_word domain reads only registers that changed half a clk_capture period earlier, so it makes no difference which clock Verilator or a bridge delivers first when the two rise together.

A thermometer code becomes a code by counting its ones, so a bubble costs one code.

## DFE

A threshold is a code boundary in quarter codes (5 bits), and a bit decides 1 when 4 × code > threshold. The reset value 14 is mid-scale (3.5 codes), so codes 4 to 7 decide 1. The threshold of a bit is chosen by its history h = {d[n-1], d[n-2], d[n-3], d[n-4]}, so h[3] is the newest decision and threshold h sits at register 0x10 + h.

The word is split into four groups of four bits. A group's decisions depend only on the four decisions before it, so each group is a table of sixteen entries indexed by that entry history. The pipeline chains the tables and ends with the word for each of the sixteen possible values of the previous word's `data[15:12]`. Only a 16:1 select by the registered `data[15:12]` stays inside the loop.

| clk_word edge | Register |
|---|---|
| W | thermometer word from the capture pairs |
| W + 1 | all 256 comparisons and the four group tables |
| W + 2 | group 0, groups 0 and 1 chained, group 2, groups 2 and 3 chained |
| W + 3 | sixteen candidate words |
| W + 4 | `data`, selected by the previous `data[15:12]` |

With no clock-tree latency, bit j of the word registered at W was sampled at W − 24 UI + j UI, so a bit leaves the logic 73 to 88 UI after it was sampled. `data_valid` is high in mission mode once the clk_word domain has seen clk_capture out of reset (two edges) and five more clk_word edges have passed. Every word marked valid was therefore built from banks captured after reset.

## Registers

Every register is on clk_word and reads back what was written, with unused bits zero. Unmapped addresses read zero.

| Address | Name | Bits | Reset | Access |
|---|---|---|---|---|
| 0x00 to 0x03 | trim of sub-lane 0 to 3 | 4:0 | 16 | read, write |
| 0x04 | delay code, the value the output walks to | 5:0 | 32 | read, write |
| 0x05 | control | 3:0 | 0 | read, write |
| 0x06 | status | 7:0 | 0 | read |
| 0x07 | delay code now at the `delay` output | 5:0 | 32 | read |
| 0x08 to 0x0b | ramp range of sub-lane 0 to 3 | 1:0 | 0 | read, write |
| 0x10 to 0x1f | threshold of history 0 to 15 | 4:0 | 14 | read, write |

The `delay` output moves one step per word towards register 0x04, because a larger jump could give the clock dividers a runt pulse.

| Control bit | Meaning |
|---|---|
| 0 | mission mode, training bypassed |
| 1 | cal_en |
| 2 | lvl_up |
| 3 | lvl_dn |

| Status bits | Meaning |
|---|---|
| 2:0 | state: 0 idle, 4 mission (1 to 3 are kept for calibration, phase sweep and threshold training) |
| 3 | PRBS lock, zero in this cut |
| 4 | calibration failure, zero in this cut |
| 5 | time-out, zero in this cut |
| 6 | data_valid |
| 7 | zero |

## Co-simulation

In the lane run the logic runs inside ngspice through d_cosim and Verilator. The bench-side wrapper `benches/cosim/lane_cosim.sv` has one input vector and one output vector, because vlnggen reorders ports.

| Vector bits | Signal |
|---|---|
| in[0] | rst_n |
| in[1] | clk_capture (clk200) |
| in[2] | clk_word (clk100) |
| in[30:3] | bank_a[27:0] |
| in[58:31] | bank_b[27:0] |
| out[15:0] | data |
| out[16] | data_valid |
| out[36:17] | trim[19:0] |
| out[42:37] | delay[5:0] |
| out[44:43] | level_shift (lvl_up, lvl_dn) |
| out[45] | cal_en |
| out[53:46] | status |

The wrapper reads its settings from `tests/cases/lane_config.txt`. Each line is `threshold H VALUE`, `trim K VALUE` or `delay VALUE` in decimal, `#` starts a comment, and each of the 21 settings must appear exactly once. The absolute path is fixed when the library is built. A missing or unreadable file, an unknown line, a repeated or missing setting or a value out of range stops the run with a `%Fatal` message from `lane_cosim` and a non-zero exit from ngspice.

Each time rst_n rises, the wrapper writes the settings through the register port, sets mission mode and lets the delay code walk to its setting. It does this on its own load clock of 200 ps period, which replaces clk_word until the load ends, and it hands clk_word back while clk_word is low. The load takes 0.2 ns × (25 + |delay − 32|) after rst_n rises, at most 11.4 ns. Note that the delay code moves once per load cycle, which clk_delay can't follow without runts, so the bench must hold the quad_divider and word_divider reset until the load has ended. rst_n must start low.

The library is built with

```
benches/cosim/build.sh [settings file] [output directory]
```

which defaults to `tests/cases/lane_config.txt` and `build/cosim/`, and gives `build/cosim/lane_cosim.so`. It runs `ngspice -b vlnggen -- --timing lane_cosim.v -f lane_cosim.f` in the output directory. The wrapper needs `--timing` for its load clock. We patch two faults of the stock Verilator shim in a copy that comes first on vlnggen's sourcepath. Its bit masks are 32-bit, which corrupts bits 31 and up of both vectors, and it frees the Verilator context when setup returns, which crashes a `--timing` model on its first step.

In a deck, d_cosim lists each vector from its most significant bit, so the first input node is in[58] (b6 of sub-lane 3's B bank) and the first output node is out[53] (status bit 7). Every bridge delay is set, because XSPICE defaults to 1 ns.

```
.model to_digital adc_bridge in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p
.model logic d_cosim simulation="/abs/path/build/cosim/lane_cosim.so" delay=10p
.model to_analog dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p

abridge_in [rst_n clk200 clk100 ...] [d_rst_n d_clk200 d_clk100 ...] to_digital
alogic [d_b3_6 d_b3_5 ... d_a0_0 d_clk100 d_clk200 d_rst_n] [o_status7 ... o_data0] logic
abridge_out [o_status7 ... o_data0] [status7 ... data0] to_analog
```

The simulation path is taken from the directory ngspice runs in, so a bench either runs from the repository root or writes the absolute path. An adc_bridge adds up to one time step of jitter to an edge. `benches/cosim/demo.sp` is a complete example. Run from the repository root, it drives fixed bank codes (two of them with a bubble) through adc_bridges with clocks from 20 ns, and prints the word 0x5a65 (23141) with data_valid high at 95 to 125 ns, together with the loaded trims, delay code and status.

## Tests

`tests/test_rtl.py` runs the Icarus testbenches in `tests/rtl/`, lints the RTL with Verilator `-Wall` and synthesises it with Yosys. Each testbench prints a pass and fail count.

| Testbench | Checks |
|---|---|
| tb_thermometer | all 128 thermometer patterns, bubbles included |
| tb_capture | codes and decisions of 1600 bits written at the bank times, two resets at different clock phases, clock latency of 0 and ±1.2 ns, and a broken order at 2.2 ns |
| tb_dfe | 4000 words of random codes against a bit-serial model, thresholds random, banded, extreme and history-shaped, every history seen |
| tb_reset | no unknown output from reset onwards with or without clocks, reset values, register read and write, controls, status, delay walk |

`tests/test_cosim.py` builds the library twice, once with the lane settings and once with history-shaped thresholds, runs the demo deck with each and checks the decided words against a model, the loaded trims and the delay code. It then checks that each kind of bad settings file stops the run.
