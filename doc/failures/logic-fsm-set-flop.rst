Band move counter recoded with a set flop
=========================================

The first synthesis of ``cauvet_ctrl`` in Yosys had one ``$_DFF_NN1_``, a flop with an
asynchronous set, which the kit does not have. Yosys's fsm pass had taken the sequencer's band
move counter (``move``, states 0, 1 and 2) for a state machine and recoded it one-hot, and the
one-hot code of its reset state 0 has a bit at 1. The register now carries the attribute
``fsm_encoding = "none"``, which keeps it out of the recoding, and ``make -f mk/logic.mk
lint-ctrl`` fails on any flop with a set.
