an older run, which the page must not read
