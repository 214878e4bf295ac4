bias bench
set supplies = ( 0 1.71 1.71 1.89 1.89 )
set temperatures = ( 0 -40 125 -40 125 )
foreach point 1 2 3 4 5
end
