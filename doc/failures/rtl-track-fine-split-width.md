# ditmo_track: the ceil(S/2) output failed Verilator lint

Seen: `verilator --lint-only -Wall rtl/ditmo_track.sv` stopped with WIDTHTRUNC (a 7-bit select
assigned to the 6-bit fine_a) and UNUSEDSIGNAL (bit 0 of an 8-bit `code_plus1`), on the first
version of the split rule.

Cause: fine_a = ceil(S/2) was written as bits [7:1] of an 8-bit S + 1. The widening was not
needed: S <= 126, so S + 1 <= 127 fits the code's 7 bits, and the 7-bit select did not match the
6-bit bank.

Fix: `fine_b_d = FINE_W'(code_d >> 1); fine_a_d = FINE_W'((code_d + 1'b1) >> 1);` with the bound
stated beside it. This also removed Icarus's "constant selects in always_* processes" notices.

Run that showed it: Verilator 5.046 lint during the first build of rtl/ditmo_track.sv; after the
fix the lint is clean, Yosys synth (read_slang) reports no latches and `check -assert` passes, and
`make -C tb` gives 9 passed, 0 failed.
