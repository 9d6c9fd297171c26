* core deck without its load edge
Iedge 0 vwire 4m
Rwire vwire vlo 5
.end
