Design failures
===============

Each note gives a design failure met on the way to the present circuits, its cause and
its fix.

.. toctree::
   :maxdepth: 1
   :glob:

   *
