* divider with R2 at 3k and then 1k
V1 a 0 1.2
R1 a b 1k
R2 b 0 3k
.control
op
echo run base $curplot
print v(b) i(v1)
alter R2 1k
op
echo run even $curplot
print v(b) i(v1)
print v(b)
.endc
.end
