* Nothing was extracted
