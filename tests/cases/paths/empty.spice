* Comments only
* R1 E1 E1__t1 10
