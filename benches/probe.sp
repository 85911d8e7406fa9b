probe of the deck composition
.include $ROOT/spice/probe_top.spice
V1 a 0 dc 0 ac 1
X1 a o1 ptop
.control
op
print v(a)
echo "ok = 1"
.endc
.end
