# Register map

The control logic has one register port, synchronous to REF_CLK. A write takes effect
on the rising edge of REF_CLK at which `reg_write` is high, with `reg_addr` and
`reg_wdata` valid. Read data is combinational from `reg_addr`, so you sample
`reg_rdata` in the same cycle. Unused addresses and bits read 0, and writes to them are
ignored. Access is R (read only), RW (read and write) or W1C (read, and a write of 1
clears the bit).

Every output into the analog core (en, pfd_en, preset, div_reset, p, band, ip_code,
ii_code, trim, trial) and LOCK comes from its own flip-flop, reset to its IDLE value. All
but div_reset are clocked on the falling edge of REF_CLK, so a write or a change of state
reaches the core half a REF_CLK period after the rising edge that took it. div_reset is
released on the rising edge that starts ACQUIRE, so the divider's first fb, N clk periods
later, lands on the next rising edge. The BAND and TRIM
registers and the lock bit of STATUS read those flops.

| Address | Register | Bits | Field | Reset | Access | Meaning |
|---|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 | enable | 1 | RW | 1 runs the sequencer, and 0 turns the bias, DAC and PFD off and asserts preset |
| | | 1 | sar_test | 0 | RW | SAR period of 128 reference cycles with a vote over 32 decisions, instead of 512 and 64, and a change restarts the SAR period or the vote in progress |
| | | 2 | band_override | 0 | RW | skip the band search and use BAND.value |
| | | 3 | trim_override | 0 | RW | skip the SAR and tracking and drive TRIM.value with the trial unit off, and clearing it returns the tracked code and trial unit |
| 0x01 | N | 4:0 | n | 20 | RW | divider modulus (a write below 10 stores 10), and every write restarts at the band search |
| 0x02 | STATUS | 0 | lock | 0 | R | LOCK pin |
| | | 1 | loss_of_lock | 0 | W1C | a count window off by 2 or more, a standing phase error after an in-range trim, or a REF_CLK stop after lock |
| | | 2 | trim_out_of_range | 0 | R | the SAR or tracking ended at code 0 or 127 |
| | | 3 | search_failed | 0 | W1C | acquisition failed twice in a row, and the sequencer waits in FAILED |
| | | 4 | ii_clamped | 0 | W1C | a pump register write asked for an Ii code below 5 |
| | | 5 | phase_standing | 0 | W1C | a standing phase error in LOCKED, seen by the phase check of the lock detector's flag or by 64 equal sampler decisions with the trim pinned at its end code |
| | | 6 | count_timeout | 0 | W1C | a count window got no result from the fb counter |
| | | 7 | ref_stopped | 0 | W1C | the watchdog saw REF_CLK stop for 8 fb cycles |
| 0x03 | STATE | 3:0 | state | 0 | R | sequencer state (see the table below) |
| 0x04 | BAND | 3:0 | band / value | 0 | RW | reads the band in use, and a write sets the override value |
| 0x05 | TRIM | 6:0 | trim / value | 64 | RW | reads the trim code in use, and a write sets the override value |
| | | 7 | trial | 0 | R | trial unit (-1/2 LSB) in use |
| 0x06 | SETTLE | 7:0 | settle | 255 | RW | wait before the SAR, in units of 16 reference cycles (4080 cycles, 81.6 us), at least 223 (see below) |
| 0x0a to 0x14 | PUMP_N10 to PUMP_N20 | 7:4 | ip | from the pump table | RW | proportional pump code for N = address |
| | | 3:0 | ii | from the pump table | RW | integral pump code for N = address, where a code below 5 is stored as 5 and flags ii_clamped |

Keep SETTLE at 223 or more. After en rises the trim DAC takes up to 84 us to come within
half an LSB at code 64 (ss, 1.71 V, -40 C, `dac_start` bench, schematic), and the coarse
path up to 62 us at ff_hot after the acquisition step. The first SAR vote comes
614 + 16 x SETTLE reference cycles after en at the earliest, so a smaller value lets the SAR
decide its MSB on a DAC that is still tens of LSBs off. The register does not enforce the
floor, because the benches run the SAR from a DAC already at its operating point with
SETTLE at 1.

The pump register in use is the one whose address equals N. For N from 21 to 31 the
N = 20 register is used. A write to the register in use after acquisition restarts the
trim (settle wait, then the SAR from code 64). The reset values come from the pump
table (rtl/pump_codes.svh). The table is generated from the fitted model at five corners by `make pump-codes` (model/pump_codes.py).

| State | Code | LOCK | pfd_en | preset | div_reset |
|---|---|---|---|---|---|
| IDLE | 0 | 0 | 0 | 1 | 1 |
| BIAS | 1 | 0 | 0 | 1 | 1 |
| SEARCH | 2 | 0 | 0 | 1 | 0 (1 with band_override) |
| ALIGN | 3 | 0 | 0 | 1 | 1 |
| ACQUIRE | 4 | 0 | 1 | 0 | 0 |
| SETTLE | 5 | 0 | 1 | 0 | 0 |
| TRIM | 6 | 0 | 1 | 0 | 0 |
| CONFIRM | 7 | 0 | 1 | 0 | 0 |
| LOCKED | 8 | 1 | 1 | 0 | 0 |
| FAILED | 9 | 0 | 0 | 1 | 1 |

`en` is high in every state but IDLE. Each control but div_reset takes its value for the
state on the falling edge of REF_CLK after the state changes. While the REF_CLK watchdog has fired,
LOCK is held low and preset high whatever the state, through their flops' asynchronous
clear and set, so this needs no REF_CLK edge.
