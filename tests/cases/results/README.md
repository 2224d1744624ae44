# project

## Results

<!-- results table: written by doc/make_results.py, edit the generator -->
old
<!-- end of results table -->

More text.
