* a.inc: includes b.inc
.include benches/b.inc
ra in a 1k
