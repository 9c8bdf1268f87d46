Layout picture over its size
============================

The first picture of the routed logic, drawn by the flow bench with the klayout module from
``6_final.gds`` at 800 by 800 pixels, came out at 183 kB, over the 150 kB that a committed
picture may take. The routed block is dense with short wires of many layers, so the PNG compresses
poorly. The bench now draws 600 by 600 pixels (108 kB in run flow-dev) and fails when the file
is larger than 150 kB, so a denser layout cannot slip a large picture into ``doc/``.
