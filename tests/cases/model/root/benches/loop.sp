* a deck whose include includes itself
.include benches/loop.inc
.end
