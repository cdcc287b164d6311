# Kavlin-Core logic: register map

The register bank of `kavlin_ctrl` (architecture, section 7; RTL `rtl/kavlin_regs.sv`). Sixteen
8-bit registers on a 4-bit address. The bus is synchronous to the rising edge of the 250 MHz
reference:

- write: `sel = 1`, `wr = 1`, `addr`, `wdata` set up before a rising edge; the register takes
  `wdata` at that edge (when it is accepted);
- read: `sel = 1`, `wr = 0`, `addr` set up before a rising edge; `rdata` is registered at that
  edge and holds its value until the next read.

A write to a read-only address is ignored. Every register reads back; bits marked "0" read 0.
Reset (`rst_n` low, asynchronous) puts every register at its reset value.

| addr | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | N | R/W | 16 | 4:0 divide ratio N; 7:5 read 0 |
| 0x1 | BAND | R/W | 0 | 3:0 manual band; 7:4 read 0 |
| 0x2 | TRIM | R/W | 160 | 7:0 manual pump code |
| 0x3 | TRIM_P0 | R/W | TRIM_P_DEFAULT[7:0] | 7:0 trim constant, bits 7:0 |
| 0x4 | TRIM_P1 | R/W | TRIM_P_DEFAULT[15:8] | 7:0 trim constant, bits 15:8 |
| 0x5 | TRIM_P2 | R/W | TRIM_P_DEFAULT[19:16] | 3:0 trim constant, bits 19:16; 7:4 read 0 |
| 0x6 | CTRL | R/W | 0x01 | 0 red_en; 1 manual; 2 restart (write 1, reads 0); 7:3 read 0 |
| 0x7 | STATUS | R, W1C | 0x00 | 0 lock; 1 lol; 2 no_band; 3 trim_err; 4 n_err; 5 band_err; 7:6 read 0 |
| 0x8 | STATE | R | 0 | 3:0 sequencer state (table below); 7:4 read 0 |
| 0x9 | CH_BAND | R | 0 | 3:0 band chosen by the last band search |
| 0xA | CH_TRIM | R | 160 | 7:0 pump code chosen by the last trim (160 after a trim error) |
| 0xB | DCOUNT0 | R | 0 | 7:0 last trim's dcount = c_on - c_off, bits 7:0 (two's complement) |
| 0xC | DCOUNT1 | R | 0 | 7:0 last trim's dcount, bits 15:8 |
| 0xD | TAPS | R | 0 | 3:0 preset tap of the trim counts; 7:4 tap nearest the predicted lock point |
| 0xE | WINDOW | R | 0x80 | 7:0 lock detector's last window count minus 256, signed, saturated at -128 and +127 |
| 0xF | ID | R | 0x4B | 7:0 the constant 0x4B |

## Registers, bit by bit

**N (0x0).** Accepted values 10 to 16. A write of any other value (9, 17, 0, 31, 255, ...) is
refused: N keeps its old value and STATUS.n_err is set. An accepted write (even of the value
already set) restarts the start-up (design review, second review case 4): from BIAS the bias
time runs out first, from PRESET, BAND, TRIM, CLOSE, LOCK_WAIT and NO_BAND the sequencer returns
to PRESET; from LOCKED it goes to LOCK_WAIT with the loop closed (the divider takes the new N at
its own terminal count; band and trim are kept, lol is not set). The output `n<4:0>` follows N on
the next falling reference edge.

**BAND (0x1).** Band used when CTRL.manual = 1. Accepted values 0 to 15; a write above 15 is
refused, BAND keeps its old value and STATUS.band_err is set.

**TRIM (0x2).** Pump code used when CTRL.manual = 1 (any value 0 to 255).

**TRIM_P0..2 (0x3..0x5).** The 20-bit trim constant: the trim sets code = round(TRIM_P /
dcount). Its reset value is the parameter `TRIM_P_DEFAULT` of `kavlin_ctrl` (107000 as first
set). Each byte is written on its own; the sequencer reads the whole value when it divides, so
the three bytes are to be written while no trim is running (or followed by a restart).

**CTRL (0x6).**
- bit 0 `red_en` (reset 1): range extension on. 0 is the fallback mode, a plain PFD loop; the
  logic works the same. Drives the `red_en` output (one rising edge later).
- bit 1 `manual` (reset 0): band and trim from BAND and TRIM, no band search and no trim; the
  sequencer takes it at PRESET. While manual = 1 a loss of lock does not restart: LOCKED returns
  to LOCK_WAIT with the loop closed.
- bit 2 `restart`: writing 1 requests a restart (PRESET), as a write of N does; it clears itself
  and reads 0. Ignored in BIAS (the start-up follows anyway).

**STATUS (0x7).** Writing 1 to bit 1, 4 or 5 clears it (a loss of lock in the same cycle wins);
writing the other bits does nothing.
- bit 0 `lock`: the sequencer is in LOCKED (the `lock` output).
- bit 1 `lol`: loss of lock, sticky. Set by a loss of lock in LOCKED (a window off by 2 or more,
  or the running sum of window errors since lock reaching +-2, second review case 5) and by
  second-pump activity while LOCKED (case 2). Not set by a write of N or a restart. The `lol`
  output.
- bit 2 `no_band`: the sequencer is parked in NO_BAND (the `no_band` output).
- bit 3 `trim_err`: the last trim gave dcount <= 0 or a code outside 16 to 255, so the power-up
  code 160 is used (the `trim_err` output); cleared when the next trim starts.
- bit 4 `n_err`: a write of N was refused (sticky).
- bit 5 `band_err`: a write of BAND was refused (sticky).

**STATE (0x8)** and the `state<3:0>` output:

| code | state |
|---|---|
| 0 | BIAS |
| 1 | PRESET |
| 2 | BAND |
| 3 | TRIM |
| 4 | CLOSE |
| 5 | LOCK_WAIT |
| 6 | LOCKED |
| 7 | NO_BAND |

**CH_BAND, CH_TRIM, DCOUNT, TAPS, WINDOW (0x9..0xE).** What the last band search and trim found,
for the model bench's checks: the band chosen, the code chosen (160 after a trim error), the
measured dcount (two 4096-cycle counts with pre_step off and on), the tap of the trim counts
(nearest the predicted lock point minus CHORD_TAPS) and the tap nearest the predicted lock point
(where the preset holds vctrl before the loop closes), and the lock detector's last window.
