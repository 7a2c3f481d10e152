* b.inc
rb a 0 2k
