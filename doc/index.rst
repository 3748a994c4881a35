Cauvet
======

.. toctree::
   :maxdepth: 1

   blocks
   blocks_corners
   dco_bench
   dco_sweep
   loop_bench
   model
   step_study
   cpu_time
   design_review
   failures/index
