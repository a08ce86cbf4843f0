# No operating point at ss with W=0.42 L=20 pump devices

To shrink the drain junctions, the pump devices were changed to W=0.42 L=20. The pump and hold benches then lost their operating point at ss (1.62 V, 0 C). Gmin and source stepping failed, the transient operating point ended with NaN on every node, and no figure was printed.

The failure follows the nfet_01v8 of that size. With the pfet alone at W=0.42 L=20 the operating point was found, and W=0.42 L=16 or W=0.5 L=20 converged at every corner. The store node is held only by the femtoampere conductances of the idle pump devices, so a device that evaluates badly there leaves the matrix singular.

Sizes at the end of the model's length range (L=20) are avoided for the pump. If you change the pump size, run an operating point at every corner with the benches' gmin of 1e-15 before anything else.
