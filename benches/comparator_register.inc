* LOAD
* The decision register loads both outputs. dl stays low, so its master gates are
* open, as they are while the comparator decides. pdb starts low to clear the slaves.
vpdb pdb 0 pwl(0 0 1n 0 1.2n {vdd})
xregister above below 0 pdb dacp dacpb dacz daczb dacn dacnb bpos bneg vdd 0 stage_decoder

