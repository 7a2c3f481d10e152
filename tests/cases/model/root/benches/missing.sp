* a deck whose include is missing
.include benches/nothere.inc
.end
