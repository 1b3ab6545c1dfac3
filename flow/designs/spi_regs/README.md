# spi_regs

`spi_regs` is a bank of eight 8-bit control registers, written and read back over SPI, of the kind
that is placed beside an RF block. It is the first block to be routed with the SWALE library. The
whole design runs on `clk`. The SPI inputs are asynchronous to it and are synchronised inside.

## Ports

| port    | direction | width | function                                            |
|---------|-----------|-------|-----------------------------------------------------|
| `clk`   | input     | 1     | system clock, the only clock of the design          |
| `rst_n` | input     | 1     | reset, active low, synchronised to `clk`            |
| `sclk`  | input     | 1     | SPI clock, asynchronous to `clk`                    |
| `cs_n`  | input     | 1     | SPI chip select, active low                         |
| `mosi`  | input     | 1     | SPI data in                                         |
| `miso`  | output    | 1     | SPI data out, always driven                         |
| `regs`  | output    | 64    | register k on bits 8k+7..8k                         |

## Frame

The interface is SPI mode 0 (`sclk` idles low) with the MSB first. A frame is 16 bits long and is
sent while `cs_n` is low. `mosi` is sampled on the rising edges of `sclk`.

| bits   | field                                    |
|--------|------------------------------------------|
| 15     | R/nW, 1 for a read                       |
| 14..12 | register address                         |
| 11..8  | ignored                                  |
| 7..0   | write data, ignored in a read            |

A write takes effect on the 16th rising edge. After the 8th rising edge the addressed register is
loaded into an output shift register, and its bits 7..0 appear on `miso` in turn, each changing on
a falling edge of `sclk`, so that the master samples them on the rising edges of frame bits 7..0.
The bit counter is cleared while `cs_n` is high, so a frame cut short by `cs_n` changes nothing.
The counter wraps after 16 rising edges, so frames can also follow each other under one low
period of `cs_n`.

The output register is loaded in every frame. During the data bits of a write, `miso` therefore
shows the value the register held before the write. Outside the data bits, and while `cs_n` is
high, `miso` holds the last bit it showed, which after a complete frame is bit 0 of the register
addressed. It reads 0 after reset. `miso` has no tri-state, so it cannot share a line with another
slave.

## Timing of sclk against clk

`sclk`, `cs_n` and `mosi` each pass through two flops, and one more flop on `sclk` finds its edges.
A falling edge of `sclk` reaches `miso` between two and three `clk` periods later, plus the
clk-to-Q of the output flop. The master samples `miso` half an `sclk` period after that edge, so
each phase of `sclk` must last longer than three `clk` periods plus clk-to-Q and the master's
setup time.

| parameter                                         | limit                         |
|---------------------------------------------------|-------------------------------|
| `sclk` frequency                                  | at most `clk`/8               |
| `sclk` high and low phases                        | at least 4 `clk` periods each |
| `cs_n` falling to the first rising edge of `sclk` | at least one `sclk` phase     |
| 16th rising edge of `sclk` to `cs_n` rising       | at least one `sclk` phase     |
| `cs_n` high between frames                        | at least one `sclk` phase     |

The fourth `clk` period of each phase is the margin for clk-to-Q, for the master's setup and for
the delay of the pads. `mosi` is sampled at the same `clk` edge as the `sclk` edge it belongs to,
so it must be stable from its rising edge of `sclk` until one `clk` period after it, which mode 0
timing meets at this ratio.

## Reset

Reset is synchronous. `rst_n` passes through two flops, and the reset then clears the eight
registers, the bit counter and both shift registers on the next edge of `clk`. `clk` must run while
`rst_n` is low, and `rst_n` must be held low for at least four `clk` periods. The first frame may
start three `clk` periods after `rst_n` rises. Frames sent during reset are lost.

## Implementation

The design holds 96 flops, each a plain `always @(posedge clk)` with no asynchronous set or reset,
because the library's only flop has none.

| group                      | flops |
|----------------------------|-------|
| synchronisers              | 8     |
| `sclk` edge detector       | 1     |
| bit counter                | 4     |
| input shift register       | 7     |
| R/nW and address           | 4     |
| output shift register      | 8     |
| registers                  | 64    |

The library has no tie cells yet, so the design must drive no constant, and no flop may have a
constant input. The output shift register rotates instead of shifting in a fill bit. Frame bits
11..8 pass through input shift flops that hold data bits later in the frame, so no flop is left
without a use. The input shift register has seven flops, since the eighth bit of each byte is
taken from the synchronised `mosi` directly.

## Verification

The testbench `tests/cases/spi_regs/spi_regs_tb.v` instantiates `spi_regs` by name with named ports
and looks at the ports only, so it runs unchanged on a gate-level netlist. It uses a 20 ns `clk` and
runs its whole sequence at `sclk` = `clk`/8 and again at `clk`/20. It resets the design, writes a
distinct value to every register and checks `regs`, reads every register back over `miso`, checks
that frames cut short by `cs_n` change nothing, sends two frames under one `cs_n` and checks that a
write leaves the other registers alone. Frames start at 16 phases of `clk` in turn, and `miso` must
be settled half a `clk` period before each sampling edge. The last line printed is `PASS` or `FAIL:`
with the number of mismatches. `tests/test_spi_regs_rtl.py` compiles and runs it with Icarus Verilog
and also checks, after a generic Yosys synthesis, that no net is tied to a constant and that every
flop of the RTL remains.
