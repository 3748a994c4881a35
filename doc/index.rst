Cauvet
======

.. toctree::
   :maxdepth: 1

   blocks
   dco_bench
   dco_sweep
   loop_bench
   model
   cpu_time
   design_review
   failures/index
