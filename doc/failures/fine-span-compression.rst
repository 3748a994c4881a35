Interpolator A covered less than the span cell delay
====================================================

With the span cell matched to one ladder cell (cb about 1.4 t_c after ca),
interpolator A moved p1a by only 91 ps over its 9 weights against 144 ps of
spacing, with steps falling from 21 ps to 6 ps. While the cb branches wait
for their edge they still pull against the ca branches at the full starved
current, so the late weights add little delay. A lower bias current (slew
over spacing 3.6) did not change the shape. Three more nand-input gate loads
on the span cell's forward node now stretch cb to about 1.9 t_c, which brings
the period span back to about 1.3 S, but the step ratio stayed out of
bounds. Ramp drivers on ca and cb (see the note on fast interpolator inputs)
removed the compression, and the span cell went back to three load pairs.
