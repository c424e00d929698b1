A wrong decision voided the search run
======================================

The planted fault that swaps SL and SLB on one compare stack was not caught in the first whole sign-off run
(``.ci/run`` on commit 5640cb4, schematic). Under the fault the latch decided wrong, so the MATCH edge that
``search_time`` times never came, and the search figure code stopped with an error before it had printed anything
but the count. A run that stops with an error gives no figures at all, and a crash is no catch, so the row that
counts wrong decisions saw nothing.

The figure code now prints the count of wrong decisions first and, when a timed edge is missing because a decision
was wrong, gives no search time and says why. The search_time row then fails for want of a figure, and the count
still judges the decisions. A missing edge with every decision right is still an error. The wakeup bench's figure
code leaves its wake-up time out the same way when an output around a wake-up is wrong, through the same helper.
The cases are tests in ``tests/test_post.py``. Under the fault, the CI runs of commits 8d7a25e and 8475498 counted
14 wrong decisions at each of the five corners, and signoff counted the fault as caught.
