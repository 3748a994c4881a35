Coarse cell symbol not found by the netlister
=============================================

coarse.sch first placed the cell as ``coarse_cell.sym``, and later as ``./coarse_cell.sym``. Both netlisted
every instance as IS MISSING, because xschem resolves a relative symbol name against its working directory
(the project root under make) and the kit's library path, not against the folder of the schematic.
The instances now name ``xschem/coarse_cell.sym``, which resolves from the project root.
