* SEARCH LENGTH
* search_clocks is lofic_ctrl's SEARCH_CLOCKS, the clocks from the start of a search
* to its result; tests/test_lofic_ctrl.py holds it to the elaborated RTL. The windows
* that a search must fit are 10 % longer than the search.
.param clock_period=100n search_clocks=347 pgood_settle=16 search_spare=1.1
.param t_search={search_clocks*clock_period}
.param t_search_window={search_spare*t_search}
