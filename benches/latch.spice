* Comparator latch at rest, hit low

* The latch is bistable, so the solver starts it in the state it has at rest.
* The release bench leaves this out, to show that the latch finds it alone.
.nodeset v(xchan.xloops.xcmp.left)=0.73 v(xchan.xloops.xcmp.right)=0.13 v(xchan.xloops.xcmp.stage2)=1.8 v(hit)=0
