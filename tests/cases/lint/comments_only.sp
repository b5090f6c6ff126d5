* Comments and dot lines only
.param wmin=1u
.option scale=1e-6
.end
