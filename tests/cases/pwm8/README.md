# pwm8

`pwm8` is an 8-bit PWM generator. It was written as the second design of the block flow's test, so
it differs from spi_regs where a design folder can differ: its clock port is `pclk`, every input
is synchronous to it, and its RTL is in two files (`pwm8.v` and `pwm8_counter.v`).

## Ports

| port   | direction | width | function                                             |
|--------|-----------|-------|------------------------------------------------------|
| `pclk` | input     | 1     | clock, the only clock of the design                  |
| `rst`  | input     | 1     | synchronous reset, active high                       |
| `load` | input     | 1     | loads `duty` into the level register on a clock edge |
| `duty` | input     | 8     | PWM level                                            |
| `pwm`  | output    | 1     | high while the count is below the level              |
| `wrap` | output    | 1     | one cycle high at the start of each 256-cycle period |

A free-running 8-bit counter sets the period. `pwm` and `wrap` are registered, so both come one
cycle after the count that sets them, and `wrap` is in the same cycle as the first `pwm` bit of a
period. Reset clears the counter, the level and both outputs.

`pwm8_tb.v` checks the design against a cycle model (`tests/test_pwm8_rtl.py`).
