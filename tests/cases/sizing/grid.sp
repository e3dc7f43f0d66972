sizing grid for tests
.control
set wnlist = ( 0.42 0.52 )
set wplist = ( 0.42 0.55 )
.endc
.end
