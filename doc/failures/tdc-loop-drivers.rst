TDC transfer without matched PFD input stages
=============================================

DR-32 asks for identical input stages on the PFD for ref and fb, with equal loads. They are
not built yet, so the TDC's transfer depends on the edges that drive ref and fb. The model
bench and the loop bench take their transfer from the PFD and TDC with ref through the kit
buffer from an 80 ps edge and fb from the product's divider
(``cauvet.model_blocks.tdc_transfer``). Its zero bin at typ is -36.7 to -12.7 ps, against
-17.5 to +1.5 ps on the tdc bench.

The loop bench prints the transfer's word beside each measured word
(``transistor_bench_words``). In the sign-off run of 3be6583 the transfer still reads one
or two counts under the run's word in 4, 3 and 6 of the ten comparisons at typ, slow and
fast.
