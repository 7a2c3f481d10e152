* loop.inc: includes itself
.include benches/loop.inc
