# logic: Verilator lint and Yosys synthesis of rtl/, the testbench runs as the signoff bench `logic`

TESTS += tests/logic/lint.sh tests/logic/synth.sh
