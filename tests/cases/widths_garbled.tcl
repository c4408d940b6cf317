# an unbalanced brace
pitch      10
tinv_mna   0.42
tinv_mns   {0.42
tinv_mpa   0.42
