# opphase results for the renderer's tests

<!-- results:begin -->
(the table goes here)
<!-- results:end -->

Text after the table stays.
