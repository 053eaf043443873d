namespace eval pespiral::loss {}
