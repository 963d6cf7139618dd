# Test README

Text above the table stays.

## Results

<!-- results: begin -->
This old table is replaced.
<!-- results: end -->

Text below the table stays.
