Cauvet
======

.. toctree::
   :maxdepth: 1

   blocks
   blocks_corners
   dco_bench
   code_retime
   dco_sweep
   loop_bench
   ctrl
   logic_bench
   drift_bench
   model
   model_bench
   model_blocks
   ring_noise
   step_study
   cpu_time
   design_review
   failures/index
