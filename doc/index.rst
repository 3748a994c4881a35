Cauvet
======

.. toctree::
   :maxdepth: 1

   blocks
   blocks_corners
   code_retime
   dco_bench
   loop_bench
   model
   cpu_time
   design_review
   failures/index
