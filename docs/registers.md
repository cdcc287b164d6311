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

The table is the map, one row a field; the logic bench reads it and checks it against the RTL
(below, "How the map is checked"). Columns: `bits` of the register's byte, `width` in bits,
`access` R/W (read and write), R (read only, a write is ignored), W1C (reads the bit, writing 1
clears it, writing 0 does nothing), W1P (writing 1 requests an action for one cycle, reads 0);
`reset` the value after reset (decimal, or 0x hexadecimal, or bits of the parameter
`TRIM_P_DEFAULT` of `kavlin_ctrl`); `accepts` the written byte values that are taken (`any`, or
`LO..HI` for the whole byte); the last column what a write outside them, or to a read-only
field, does. A field `-` is unused: it reads 0 and ignores writes.

| addr | register | bits | field | width | access | reset | accepts | a refused or ignored write |
|---|---|---|---|---|---|---|---|---|
| 0x0 | N | 4:0 | n | 5 | R/W | 16 | 10..16 | refused: N keeps its old value, STATUS.n_err is set |
| 0x0 | N | 7:5 | - | 3 | R | 0 | - | ignored, reads 0 |
| 0x1 | BAND | 3:0 | band | 4 | R/W | 0 | 0..15 | refused: BAND keeps its old value, STATUS.band_err is set |
| 0x1 | BAND | 7:4 | - | 4 | R | 0 | - | ignored, reads 0 |
| 0x2 | TRIM | 7:0 | trim | 8 | R/W | 160 | any | none refused |
| 0x3 | TRIM_P0 | 7:0 | trim_p[7:0] | 8 | R/W | TRIM_P_DEFAULT[7:0] | any | none refused |
| 0x4 | TRIM_P1 | 7:0 | trim_p[15:8] | 8 | R/W | TRIM_P_DEFAULT[15:8] | any | none refused |
| 0x5 | TRIM_P2 | 3:0 | trim_p[19:16] | 4 | R/W | TRIM_P_DEFAULT[19:16] | any | none refused (bits 7:4 of the byte are dropped) |
| 0x5 | TRIM_P2 | 7:4 | - | 4 | R | 0 | - | ignored, reads 0 |
| 0x6 | CTRL | 0 | red_en | 1 | R/W | 1 | any | none refused |
| 0x6 | CTRL | 1 | manual | 1 | R/W | 0 | any | none refused |
| 0x6 | CTRL | 2 | restart | 1 | W1P | 0 | any | 0 does nothing; 1 is ignored in BIAS |
| 0x6 | CTRL | 7:3 | - | 5 | R | 0 | - | ignored, reads 0 |
| 0x7 | STATUS | 0 | lock | 1 | R | 0 | - | ignored (read only) |
| 0x7 | STATUS | 1 | lol | 1 | W1C | 0 | - | 0 does nothing; a loss of lock in the same cycle wins over a clear |
| 0x7 | STATUS | 2 | no_band | 1 | R | 0 | - | ignored (read only) |
| 0x7 | STATUS | 3 | trim_err | 1 | R | 0 | - | ignored (read only) |
| 0x7 | STATUS | 4 | n_err | 1 | W1C | 0 | - | 0 does nothing |
| 0x7 | STATUS | 5 | band_err | 1 | W1C | 0 | - | 0 does nothing |
| 0x7 | STATUS | 7:6 | - | 2 | R | 0 | - | ignored, reads 0 |
| 0x8 | STATE | 3:0 | state | 4 | R | 0 | - | ignored (read only) |
| 0x8 | STATE | 7:4 | - | 4 | R | 0 | - | ignored, reads 0 |
| 0x9 | CH_BAND | 3:0 | ch_band | 4 | R | 0 | - | ignored (read only) |
| 0x9 | CH_BAND | 7:4 | - | 4 | R | 0 | - | ignored, reads 0 |
| 0xA | CH_TRIM | 7:0 | ch_trim | 8 | R | 160 | - | ignored (read only) |
| 0xB | DCOUNT0 | 7:0 | dcount[7:0] | 8 | R | 0 | - | ignored (read only) |
| 0xC | DCOUNT1 | 7:0 | dcount[15:8] | 8 | R | 0 | - | ignored (read only) |
| 0xD | TAPS | 3:0 | trim_tap | 4 | R | 0 | - | ignored (read only) |
| 0xD | TAPS | 7:4 | lock_tap | 4 | R | 0 | - | ignored (read only) |
| 0xE | WINDOW | 7:0 | window | 8 | R | 0x80 | - | ignored (read only) |
| 0xF | ID | 7:0 | id | 8 | R | 0x4B | - | ignored (read only) |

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
dcount). Its reset value is the parameter `TRIM_P_DEFAULT` of `kavlin_ctrl` (its value and
how it was set are in the comment beside it). Each byte is written on its own; the sequencer reads the whole value when it divides, so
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

## How the map is checked

The logic bench (specification, row logic_bench; `python3 benches/logic.py`) reads the field
table above and fails on a table it cannot read: a row without its nine columns, a number that
does not parse, a width that is not the bits' span, an access or an accepted range of another
form, a reset that does not fit its width, an address of 0x0 to 0xF missing or one whose fields
do not cover its eight bits once each, a refused write that names no W1C bit of STATUS. From
the table it writes vectors (in its run folder, `regmap.vec`) and runs them on `kavlin_ctrl`
alone (`rtl/tb/kavlin_regmap_tb.sv`), all within BIAS, where nothing the sequencer drives moves:

- after reset, every address reads the reset values of its fields (the TRIM_P bytes against
  the design's `TRIM_P_DEFAULT`), unused bits 0;
- every read-only address, written 0xFF, 0x00 and 0xA5, changes no address at all;
- a register of accepted values reads back its lowest, middle and highest; each value just
  outside, 0x80 and 0xFF is refused: the old value stays, the named STATUS bit is set, a write
  of 0 to it keeps it and a write of 1 clears it;
- every other writable register, written 0xFF, 0x00, 0x55 and 0xAA, reads its R/W fields as
  written and its W1P and unused bits as 0.

Each mismatch counts one failure in the bench's `failures`. Not checked here, since they need a
running sequence: STATUS.lol's set and clear (the logic bench's case 2 clears it by writing 1)
and what restart and manual do (the logic bench's start-ups). A planted change of a reset value
(TRIM 160 to 150), of N's accepted range (9 to 16), of the refused BAND write's error bit, two
swapped read addresses (CH_BAND and CH_TRIM), a write to CH_TRIM that reached TRIM, and an ID of
0x4C in this table each gave 1 to 6 failures, the unchanged RTL 0 (logic bench by hand on
patched copies, commit e4d5d20 (a commit of a submission that did not land; not in this history) with this check).
