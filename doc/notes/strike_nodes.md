# Strike source on a port node

The strike bench first drew the sampler-output strike from `xlane.xsrb.evn`, the even sampler's output as named inside the sub-receiver. That net is a port of the sub-receiver, so after flattening it carries the lane's name (`xlane.eb_n`), and `xlane.xsrb.evn` does not exist. ngspice 45 did not report the unknown node: it stopped with a segmentation fault about 45 s into parsing, so the strike run gave no figure at all.

The bench now strikes the sampler outputs by their lane-level names, `xlane.eb_p` and `xlane.eb_n`. Internal nodes such as `xlane.xsrb.xpa2.chn` keep their hierarchical names. When you add a strike place, name a port node by the net it connects to one level up.
