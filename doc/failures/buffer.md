# buffer

## Output stuck high at ss

With a 1u/2u input stage and the enable footer only in that stage, the outputs swung from 0.61 to 1.14 V at ss and from 0.98 to 1.16 V at ss and -40 C. The footer raised the input stage's trip point above that of the next stage, and the small input stage had too little gain at 2.44 GHz to cover the offset. We gave the pre-driver an always-on foot that copies the footer and enlarged the input stage to 2u/4u. The swing is now 1.01 V or more at every corner.

Run: schematic transient of the buffer at 2.44 GHz into 150 fF per side, 0.4 V peak per tank side, at ss and at ss with -40 C.
