* Nodesets for the started state: none needed so far, the operating point
* finds the started core at every corner run up to now.
