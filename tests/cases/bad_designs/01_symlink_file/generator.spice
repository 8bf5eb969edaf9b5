/etc/passwd