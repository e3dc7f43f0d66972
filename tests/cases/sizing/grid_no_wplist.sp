sizing grid for tests without wplist
.control
set wnlist = ( 0.42 0.52 )
.endc
.end
