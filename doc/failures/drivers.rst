Drivers failures
================

No failure of the drivers has been seen. They were exercised only as the
strobe and clear drivers of the saliency bench, and their edges were not
measured on their own.
